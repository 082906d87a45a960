* ==============================================================================
* gumtia_fbnet.sp  Cross-coupled R_F parallel C_F feedback network
* ==============================================================================
.subckt gumtia_fbnet inp inn fbp fbn vss lg

* ------------------------------------------------------------------------------
* R_F units
* ------------------------------------------------------------------------------
* Four 3.62 kohm units a side make R_F = 904 ohm, 38 % above the first
* network's since the output load resistor lowers the output follower gain.
* The 2.85 um width is one the kit characterises, and 30.5 um of body leaves
* the heads 4 % of a unit.
xrp1    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp2    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp3    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp4    inp   fbn   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn1    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn2    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn3    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn4    inn   fbp   vss   sky130_fd_pr__res_high_po w=2.85 l=30.5

* ------------------------------------------------------------------------------
* C_F units
* ------------------------------------------------------------------------------
* Two 0.14 pF units a side, 0.28 pF with fringe, phantom zero near 0.63 GHz.
* The lead resistor on the o1 capacitor gives the margin, so C_F stays small
* for the input pole and the noise. Bottom plates on the fb side, which the
* followers drive.
xcp1    inp   fbn   sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcp2    inp   fbn   sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcn1    inn   fbp   sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcn2    inn   fbp   sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
.ends gumtia_fbnet
