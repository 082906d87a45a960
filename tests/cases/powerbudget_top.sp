* ==============================================================================
* powerbudget_top.sp  Top level of the power budget test receiver
* ==============================================================================
.include powerbudget_cells.sp
.include margins_wires.sp

.subckt gumtia inp inn outp outn vdd vss pd lg
xopen   inp   inn   outp  outn  vdd   vss   pd    lg     gumtia_open
.ends gumtia

* xone draws 1 mA and xtwo 3 mA through its two supply ports, 7.2 mW in all
* at 1.8 V. xfeed and xwires have no supply port.
.subckt gumtia_open inp inn outp outn vdd vss pd lg
xone    vdd   vss                                        small_load
xtwo    vdd   vdd   vss                                  small_pair
xfeed   inp   inn   vss                                  small_feed
eoutp   outp  vss   inp   vss   1
eoutn   outn  vss   inn   vss   1
xwires  vss   inp   inn   vss                            small_wires
.ends gumtia_open
