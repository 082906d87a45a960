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
xrp1        inp         fbn         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp2        inp         fbn         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp3        inp         fbn         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp4        inp         fbn         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn1        inn         fbp         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn2        inn         fbp         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn3        inn         fbp         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn4        inn         fbp         vss   sky130_fd_pr__res_high_po w=2.85 l=30.5

* ------------------------------------------------------------------------------
* Low-gain branches
* ------------------------------------------------------------------------------
* Three branches a side, each four units of R_F between two lvt switches on
* lg, put R_F in parallel with three more of itself. The switches' 0.18 R_F
* at tt is left in each branch instead of shortening its units, since the
* network of R_F/4 alone puts the receiver at 53.8 dBohm at ff_cold and the
* switches centre the low-gain Zt in its window; identical units keep the
* ratio of the two gains over the corners and the temperature.
* Branch P1
* 12 um at the input, 18 fF on each input for the three off, 101 ohm at tt
xinputp1    inp         lg          branchp1in  vss   sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp5        branchp1in  branchp1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp6        branchp1in  branchp1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp7        branchp1in  branchp1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp8        branchp1in  branchp1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
* 20 um at the follower end, where load costs less margin, 30 fF, 60 ohm
xreturnp1   fbn         lg          branchp1fb  vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Branch P2
xinputp2    inp         lg          branchp2in  vss   sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp9        branchp2in  branchp2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp10       branchp2in  branchp2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp11       branchp2in  branchp2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp12       branchp2in  branchp2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xreturnp2   fbn         lg          branchp2fb  vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Branch P3
xinputp3    inp         lg          branchp3in  vss   sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp13       branchp3in  branchp3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp14       branchp3in  branchp3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp15       branchp3in  branchp3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrp16       branchp3in  branchp3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xreturnp3   fbn         lg          branchp3fb  vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Branch N1
* 12 um at the input, 18 fF on each input for the three off, 101 ohm at tt
xinputn1    inn         lg          branchn1in  vss   sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrn5        branchn1in  branchn1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn6        branchn1in  branchn1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn7        branchn1in  branchn1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn8        branchn1in  branchn1fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
* 20 um at the follower end, where load costs less margin, 30 fF, 60 ohm
xreturnn1   fbp         lg          branchn1fb  vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Branch N2
xinputn2    inn         lg          branchn2in  vss   sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrn9        branchn2in  branchn2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn10       branchn2in  branchn2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn11       branchn2in  branchn2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn12       branchn2in  branchn2fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xreturnn2   fbp         lg          branchn2fb  vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Branch N3
xinputn3    inn         lg          branchn3in  vss   sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrn13       branchn3in  branchn3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn14       branchn3in  branchn3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn15       branchn3in  branchn3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xrn16       branchn3in  branchn3fb  vss   sky130_fd_pr__res_high_po w=2.85 l=30.5
xreturnn3   fbp         lg          branchn3fb  vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ------------------------------------------------------------------------------
* C_F units
* ------------------------------------------------------------------------------
* Two 0.14 pF units a side, 0.28 pF with fringe, phantom zero near 0.63 GHz.
* The lead resistor on the o1 capacitor gives the margin, so C_F stays small
* for the input pole and the noise. Bottom plates on the fb side, which the
* followers drive. Low gain keeps them, since the loop keeps its margin with
* R_F/4 and the zero four times higher.
xcp1        inp         fbn         sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcp2        inp         fbn         sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcn1        inn         fbp         sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcn2        inn         fbp         sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
.ends gumtia_fbnet
