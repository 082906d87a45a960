* ==============================================================================
* gumtia_outbuf.sp  lvt source followers driving the outputs
* ==============================================================================
.subckt gumtia_outbuf vdd vss o2p o2n outp outn vbn

* 0.25 mA at gm/ID 12, output pole near 4 GHz with 100 fF
xfp     vdd   o2p   outp  vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15  nf=2   ad=1.45 as=2.9 pd=10.58 ps=21.16
xfn     vdd   o2n   outn  vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15  nf=2   ad=1.45 as=2.9 pd=10.58 ps=21.16
* Long sinks, their noise reaches the outputs unreduced by the loop
xsp     outp  vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=50    l=2     nf=4   ad=7.25 as=10.88 pd=51.16 ps=76.74
xsn     outn  vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=50    l=2     nf=4   ad=7.25 as=10.88 pd=51.16 ps=76.74
.ends gumtia_outbuf
