* ==============================================================================
* gumtia_outbuf.sp  lvt source followers driving the outputs
* ==============================================================================
.subckt gumtia_outbuf vdd vss o2p o2n outp outn vbn pd

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------
* 0.18 mA at gm/ID 16, gm 2.9 mS, output pole near 6 GHz with 100 fF and the
* load resistor. Kept narrow, since each um of width costs the o2 pole about
* 0.05 GHz at ss_cold through Cgd and the partly bootstrapped Cgs.
xfp     drains o2p  outp  vss  sky130_fd_pr__nfet_01v8_lvt w=14    l=0.15  nf=2   ad=2.03  as=4.06   pd=14.58  ps=29.16
xfn     drains o2n  outn  vss  sky130_fd_pr__nfet_01v8_lvt w=14    l=0.15  nf=2   ad=2.03  as=4.06   pd=14.58  ps=29.16

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* 0.18 mA from vbn through 590 ohm. The 0.11 V drop gives gm R = 1.3 and
* halves the sinks' noise current, which reaches the outputs outside the loop.
xsp     outp  vbn   degp  vss  sky130_fd_pr__nfet_01v8     w=120   l=2     nf=8   ad=17.4  as=19.575 pd=124.64 ps=140.22
xsn     outn  vbn   degn  vss  sky130_fd_pr__nfet_01v8     w=120   l=2     nf=8   ad=17.4  as=19.575 pd=124.64 ps=140.22
xrp     degp  vss   vss   sky130_fd_pr__res_high_po w=2 l=2.4
xrn     degn  vss   vss   sky130_fd_pr__res_high_po w=2 l=2.4

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Drain switch, 15 mV at the 0.5 mA of both followers at ff_hot. l = 0.18,
* since the 0.15 bin leaks 80 nA/um at ff_hot when off.
xsw     drains pd   vdd   vdd  sky130_fd_pr__pfet_01v8     w=120   l=0.18  nf=20  ad=17.4  as=19.14  pd=125.8  ps=138.38
* Hold the outputs at vss against the open switch's leakage
xpdp    outp  pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpdn    outn  pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
* 1.8 kohm across the outputs holds the follower gain at 0.66, against 0.87
* unloaded, so that R_F is 38 % larger for the same Zt and the loop's noise
* falls with it. It carries no DC current, and gm R of the followers holds
* over corners since the bias is constant-gm on res_high_po.
xrl     outp  outn  vss   sky130_fd_pr__res_high_po w=1 l=4.6
.ends gumtia_outbuf
