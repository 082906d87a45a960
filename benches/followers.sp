* GUMTIA followers, gains into their loads
* ==============================================================================
* followers.sp  Feedback and output follower gains from o2
* ==============================================================================
.include ../cells/gumtia_ftd.sp
.include ../cells/gumtia_bias.sp
.include ../cells/gumtia_fbbuf.sp
.include ../cells/gumtia_fbnet.sp
.include ../cells/gumtia_outbuf.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
xbias   vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias

* ------------------------------------------------------------------------------
* fT doubler as the followers' driver
* ------------------------------------------------------------------------------
* The o1 level follows vcm1, as the first stage's CMFB holds it
ecm     o1dc  0     vcm1  0     1
vo1p    srcp  o1dc  dc 0  ac 0.5
vo1n    srcn  o1dc  dc 0  ac 0.5 180
ro1p    srcp  o1p   4.5k
ro1n    srcn  o1n   4.5k
rmp     o1p   o1cm  57k
rmn     o1n   o1cm  57k
xftd    vdd   0     o1p   o1n   o1cm  o2p   o2n   fbcm  vicm  0    gumtia_ftd

* ------------------------------------------------------------------------------
* Followers and their loads
* ------------------------------------------------------------------------------
xdut    vdd   0     o2p   o2n   fbp   fbn   fbcm  vbn   0          gumtia_fbbuf
* A second pair with no network gives the open-circuit gain; its averager
* node is left to itself
xopen   vdd   0     o2p   o2n   fbpo  fbno  fbcmo vbn   0          gumtia_fbbuf
xout    vdd   0     o2p   o2n   outp  outn  vbn   0                gumtia_outbuf
* The network returns to the inputs, which the closed loop holds at vicm
xfbnet  inp   inn   fbp   fbn   0     0                            gumtia_fbnet
einputs indc  0     vicm  0     1
vinp    indc  inp   0
vinn    indc  inn   0
coutp   outp  0     100f
coutn   outn  0     100f

.control
set num_threads=1
save o2p o2n fbp fbn fbpo fbno outp outn
ac dec 20 100k 1g
let o2 = v(o2p) - v(o2n)
let fb_gain = mag((v(fbp) - v(fbn)) / o2)
let open_gain = mag((v(fbpo) - v(fbno)) / o2)
let out_gain = mag((v(outp) - v(outn)) / o2)
meas ac afb find fb_gain at=1meg
meas ac afb_open find open_gain at=1meg
meas ac aout find out_gain at=1meg
let follower_ratio = aout / afb
print afb afb_open aout follower_ratio
.endc
.end
