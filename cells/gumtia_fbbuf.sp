* ==============================================================================
* gumtia_fbbuf.sp  lvt source followers driving the feedback network
* ==============================================================================
.subckt gumtia_fbbuf vdd vss o2p o2n fbp fbn fbcm vbn pd

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------
* 0.44 mA at gm/ID 11, gm 5.0 mS, 200 ohm out against R_F
xfp     vdd   o2p   fbp   vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
xfn     vdd   o2n   fbn   vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
* 0.44 mA at 5.5 uA/um, long for low noise and flicker
xsp     fbp   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=80    l=2     nf=8   ad=11.6 as=14.5 pd=82.32 ps=102.9
xsn     fbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=80    l=2     nf=8   ad=11.6 as=14.5 pd=82.32 ps=102.9

* ------------------------------------------------------------------------------
* fb averager
* ------------------------------------------------------------------------------
* 20 kohm each, 3% of the follower load
xap     fbp   fbcm  vss   sky130_fd_pr__res_high_po w=0.5 l=29
xan     fbn   fbcm  vss   sky130_fd_pr__res_high_po w=0.5 l=29
.ends gumtia_fbbuf
