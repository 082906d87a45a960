* ==============================================================================
* gumtia_outbuf.sp  lvt source followers driving the outputs
* ==============================================================================
.subckt gumtia_outbuf vdd vss o2p o2n outp outn vbn

* 0.36 mA at gm/ID 12, gm 4.4 mS, output pole near 6 GHz with 100 fF
xfp     vdd   o2p   outp  vss  sky130_fd_pr__nfet_01v8_lvt w=14    l=0.15  nf=2   ad=2.03 as=4.06 pd=14.58 ps=29.16
xfn     vdd   o2n   outn  vss  sky130_fd_pr__nfet_01v8_lvt w=14    l=0.15  nf=2   ad=2.03 as=4.06 pd=14.58 ps=29.16
* 0.36 mA at 5 uA/um, long since their noise reaches the outputs unreduced by the loop
xsp     outp  vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=70    l=2     nf=4   ad=10.15 as=15.22 pd=71.16 ps=106.7
xsn     outn  vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=70    l=2     nf=4   ad=10.15 as=15.22 pd=71.16 ps=106.7
.ends gumtia_outbuf
