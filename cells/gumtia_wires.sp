* ==============================================================================
* gumtia_wires.sp  Estimated wire loads of the schematic
* ==============================================================================
* A drawn cell carries its own wiring, so its nets leave this list.
.subckt gumtia_wires vss inp inn o1p o1n o1cm o2p o2n fbp fbn fbcm outp outn vint
+ vbp vbn vbc vcm1 vicm vref

* Long routes
cinp    inp   vss  10f
cinn    inn   vss  10f
co1p    o1p   vss  5f
co1n    o1n   vss  5f

* Short routes
co1cm   o1cm  vss  2f
co2p    o2p   vss  3f
co2n    o2n   vss  3f
cfbp    fbp   vss  3f
cfbn    fbn   vss  3f
cfbcm   fbcm  vss  2f
coutp   outp  vss  5f
coutn   outn  vss  5f
cvint   vint  vss  5f

* Bias distribution
cvbp    vbp   vss  10f
cvbn    vbn   vss  10f
cvbc    vbc   vss  5f
cvcm1   vcm1  vss  5f
cvicm   vicm  vss  5f
cvref   vref  vss  5f
.ends gumtia_wires
