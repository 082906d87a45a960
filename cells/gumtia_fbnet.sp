* ==============================================================================
* gumtia_fbnet.sp  Cross-coupled R_F parallel C_F feedback network
* ==============================================================================
.subckt gumtia_fbnet inp inn fbp fbn vss

* ------------------------------------------------------------------------------
* R_F units
* ------------------------------------------------------------------------------
* Four 2.6 kohm units a side make R_F = 654 ohm. The 2.85 um width is one the
* kit characterises, and 21.7 um of body leaves the heads 5 % of a unit.
xrp1    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7
xrp2    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7
xrp3    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7
xrp4    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7
xrn1    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7
xrn2    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7
xrn3    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7
xrn4    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=21.7

* ------------------------------------------------------------------------------
* C_F units
* ------------------------------------------------------------------------------
* Two 0.2 pF units a side, 0.40 pF with fringe, phantom zero near 0.61 GHz.
* Bottom plates on the fb side, which the followers drive.
xcp1    inp   fbn   sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcp2    inp   fbn   sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcn1    inn   fbp   sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcn2    inn   fbp   sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
.ends gumtia_fbnet
