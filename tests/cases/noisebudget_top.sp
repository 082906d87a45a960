* ==============================================================================
* noisebudget_top.sp  Top level of the noise budget test receiver
* ==============================================================================
.include noisebudget_cells.sp
.include margins_wires.sp

.subckt gumtia inp inn outp outn vdd vss pd lg
xopen   inp   inn   outp  outn  vdd   vss   pd    lg     gumtia_open
.ends gumtia

* Each input sees R in parallel with 3R. Referred to the antiphase input
* current, the two single units give 75 % of the noise power, 37.5 % each,
* and the six units in series 25 %, 4.17 % each.
.subckt gumtia_open inp inn outp outn vdd vss pd lg
xone    inp   inn   vss                                  small_one
xthree  inp   inn   vss                                  small_three
eoutp   outp  vss   inp   vss   1
eoutn   outn  vss   inn   vss   1
xwires  vss   inp   inn   vss                            small_wires
.ends gumtia_open
