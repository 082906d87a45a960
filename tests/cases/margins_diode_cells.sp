* ==============================================================================
* margins_diode_cells.sp  Mirror whose diode has the least margin
* ==============================================================================
* About 24 uA in both branches. The copy's drain sits 24 mV under vdd, so
* its margin is over 1 V, while the diode keeps only about its threshold.
.subckt small_mirror vdd vss inp inn outp outn vbn
rref    vdd   vbn   50k
xref    vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1
xcopy   outp  vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1
rcopy   vdd   outp  1k
rout    vdd   outn  1k
rinp    inp   vss   10k
rinn    inn   vss   10k
.ends small_mirror
