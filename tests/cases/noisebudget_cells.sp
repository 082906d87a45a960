* ==============================================================================
* noisebudget_cells.sp  Resistor blocks of the noise budget test receiver
* ==============================================================================
* One res_high_po unit from each input to ground
.subckt small_one inp inn vss
xrp     inp   vss   vss   sky130_fd_pr__res_high_po w=2 l=2.8
xrn     inn   vss   vss   sky130_fd_pr__res_high_po w=2 l=2.8
.ends small_one

* Three units in series from each input to ground
.subckt small_three inp inn vss
xrp1    inp   p1    vss   sky130_fd_pr__res_high_po w=2 l=2.8
xrp2    p1    p2    vss   sky130_fd_pr__res_high_po w=2 l=2.8
xrp3    p2    vss   vss   sky130_fd_pr__res_high_po w=2 l=2.8
xrn1    inn   n1    vss   sky130_fd_pr__res_high_po w=2 l=2.8
xrn2    n1    n2    vss   sky130_fd_pr__res_high_po w=2 l=2.8
xrn3    n2    vss   vss   sky130_fd_pr__res_high_po w=2 l=2.8
.ends small_three
