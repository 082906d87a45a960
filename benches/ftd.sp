* GUMTIA fT doubler, o2 pole
* ==============================================================================
* ftd.sp  Gain and pole from o1 to o2 on the real o2 loads
* ==============================================================================
.include ../cells/gumtia_ftd.sp
.include ../cells/gumtia_bias.sp
.include ../cells/gumtia_fbbuf.sp
.include ../cells/gumtia_outbuf.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
xbias   vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias

* ------------------------------------------------------------------------------
* First-stage stand-in
* ------------------------------------------------------------------------------
* The o1 level follows vcm1, as the first stage's CMFB holds it
ecm     o1dc  0     vcm1  0     1
vo1p    srcp  o1dc  dc 0  ac 0.5
vo1n    srcn  o1dc  dc 0  ac 0.5 180
ro1p    srcp  o1p   4.5k
ro1n    srcn  o1n   4.5k
rmp     o1p   o1cm  57k
rmn     o1n   o1cm  57k

* ------------------------------------------------------------------------------
* fT doubler and its loads
* ------------------------------------------------------------------------------
xdut    vdd   0     o1p   o1n   o1cm  o2p   o2n   fbcm  vicm  0    gumtia_ftd
xfbbuf  vdd   0     o2p   o2n   fbp   fbn   fbcm  vbn   0          gumtia_fbbuf
xoutbuf vdd   0     o2p   o2n   outp  outn  vbn   0                gumtia_outbuf
* R_F returns to the inputs, which sit at vicm
einputs rfdc  0     vicm  0     1
rfp     fbp   rfdc  870
rfn     fbn   rfdc  870
coutp   outp  0     100f
coutn   outn  0     100f

.control
set num_threads=1
save o1p o1n o2p o2n
op
let o2_v = (v(o2p) + v(o2n)) / 2
let o1_v = (v(o1p) + v(o1n)) / 2
print o2_v o1_v
ac dec 50 1meg 100g
let a2 = (v(o2p) - v(o2n)) / (v(o1p) - v(o1n))
let a2_mag_db = db(a2)
meas ac a2_db find a2_mag_db at=1meg
let corner_db = a2_db - 3
meas ac pole_hz when a2_mag_db=corner_db fall=1
let pole_ghz = pole_hz / 1e9
print a2_db pole_ghz
.endc
.end
