* ==============================================================================
* margins_top.sp  Top level of the small margin test receiver
* ==============================================================================
.include margins_cells.sp
.include margins_wires.sp

.subckt gumtia inp inn outp outn vdd vss pd lg
xopen   inp   inn   outp  outn  vdd   vss   pd    lg
+       gumtia_open
.ends gumtia

.SUBCKT gumtia_open inp inn outp outn vdd vss pd lg
xbias   vdd   vss   vbn                          small_bias
xamp    vdd   vss   inp   inn   outp  outn  vbn  small_amp
xfeed   inp   inn   vdd   vss                    small_feed
xwires  vss   inp   inn   vbn                    small_wires
.ENDS gumtia_open
