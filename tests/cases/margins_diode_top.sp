* ==============================================================================
* margins_diode_top.sp  Top level of the diode margin test receiver
* ==============================================================================
.include margins_diode_cells.sp
.include margins_wires.sp

.subckt gumtia inp inn outp outn vdd vss pd lg
xopen   inp   inn   outp  outn  vdd   vss   pd    lg     gumtia_open
.ends gumtia

.subckt gumtia_open inp inn outp outn vdd vss pd lg
xmirror vdd   vss   inp   inn   outp  outn  vbn          small_mirror
xwires  vss   inp   inn   vbn                            small_wires
.ends gumtia_open
