* ==============================================================================
* gumtia_fbbuf.sp  lvt source followers driving the feedback network
* ==============================================================================
.subckt gumtia_fbbuf vdd vss o2p o2n fbp fbn fbcm vbn pd

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------
* 0.44 mA at gm/ID 11, gm 5.0 mS, 200 ohm out against R_F
xfp     drains o2p  fbp   vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
xfn     drains o2n  fbn   vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
* 0.44 mA at 5.5 uA/um, long for low noise and flicker
xsp     fbp   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=80    l=2     nf=8   ad=11.6 as=14.5 pd=82.32 ps=102.9
xsn     fbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=80    l=2     nf=8   ad=11.6 as=14.5 pd=82.32 ps=102.9

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Drain switch, 15 mV at ss_hot, and 18 mV with the 0.13 mA more on each follower
* in low gain. l = 0.18, since the 0.15 bin leaks 80 nA/um at ff_hot when off.
xsw     drains pd   vdd   vdd  sky130_fd_pr__pfet_01v8 w=288   l=0.18  nf=48  ad=41.76 as=43.5 pd=301.92 ps=314.5
* 175 uA of photocurrent at 73 mV alone at ss_hot, 0.1 V allowed; 3 fF off on fb
xpdp    fbp   pd    vss   vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdn    fbn   pd    vss   vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* fb averager
* ------------------------------------------------------------------------------
* 20 kohm each, 3% of the follower load
xap     fbp   fbcm  vss   sky130_fd_pr__res_high_po w=0.5 l=29
xan     fbn   fbcm  vss   sky130_fd_pr__res_high_po w=0.5 l=29
.ends gumtia_fbbuf
