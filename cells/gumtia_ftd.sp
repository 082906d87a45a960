* ==============================================================================
* gumtia_ftd.sp  fT-doubler second stage with input common-mode loop
* ==============================================================================
.subckt gumtia_ftd vdd vss o1p o1n o1cm o2p o2n fbcm vicm pd
xcore   vdd vss o1p o1n o1cm o2p o2n vtail                      gumtia_ftd_core
xicm    vdd vss fbcm vicm vtail pd                              gumtia_ftd_icm
.ends gumtia_ftd

.subckt gumtia_ftd_core vdd vss o1p o1n o1cm o2p o2n vtail

* ------------------------------------------------------------------------------
* fT doubler
* ------------------------------------------------------------------------------
* Each signal gate faces a reference gate at o1cm, so o1 sees Cgs/2 of one device
* lvt for headroom under o1 at 1.62 V, 146 uA each at gm/ID 16, gm 2.3 mS.
* Wide for low noise, since their gate capacitance hides behind the o1 MIM.
xm1     o2p   o1n   srca  vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4   ad=1.74 as=2.61 pd=13.16 ps=19.74
xm2     o2n   o1cm  srca  vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4   ad=1.74 as=2.61 pd=13.16 ps=19.74
xm3     o2p   o1cm  srcb  vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4   ad=1.74 as=2.61 pd=13.16 ps=19.74
xm4     o2n   o1p   srcb  vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4   ad=1.74 as=2.61 pd=13.16 ps=19.74
* Neutralising devices, gate to the opposite drain, half width with both ends tied
xn1     o2n   o1n   o2n   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  nf=2   ad=0.87 as=1.74 pd=6.58 ps=13.16
xn4     o2p   o1p   o2p   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15  nf=2   ad=0.87 as=1.74 pd=6.58 ps=13.16
* 0.29 mA each at 12 uA/um, the density of the loop's diode load
xta     srca  vtail vss   vss  sky130_fd_pr__nfet_01v8 w=24    l=0.5   nf=4   ad=3.48 as=5.22 pd=25.16 ps=37.74
xtb     srcb  vtail vss   vss  sky130_fd_pr__nfet_01v8 w=24    l=0.5   nf=4   ad=3.48 as=5.22 pd=25.16 ps=37.74
* 1.06 kohm, R2 C_o2 under 30 ps
xrla    vdd   o2p   vss   sky130_fd_pr__res_high_po w=2 l=5.3
xrlb    vdd   o2n   vss   sky130_fd_pr__res_high_po w=2 l=5.3
.ends gumtia_ftd_core

* ------------------------------------------------------------------------------
* Input common-mode amplifier
* ------------------------------------------------------------------------------
.subckt gumtia_ftd_icm vdd vss fbcm vicm vtail pd
* The tail resistor sees the vicm margin, so its 33 uA tracks the bias
xrt     feed  etail vss   sky130_fd_pr__res_high_po w=0.5 l=8.6
* Opens the tail in power-down, 6 mV at 33 uA. l = 0.18, since the 0.15 bin
* leaks 80 nA/um at ff_hot with its gate at vdd.
xsw     feed  pd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=24    l=0.18  nf=4   ad=3.48 as=5.22 pd=25.16 ps=37.74
* Near the density of the input pair and the vicm replica, gm/ID 11
xea     ela   fbcm  etail vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
xeb     vtail vicm  etail vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirror load at the 12 uA/um of the tails it sets, 17 uA each
xla     ela   ela   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.5          ad=0.435 as=0.435 pd=3.58 ps=3.58
xlb     vtail ela   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.5          ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1 pF, dominant pole of the loop
xcc     vtail vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Holds the fT-doubler tails off in power-down; leakage only
xoff    vtail pd    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gumtia_ftd_icm
