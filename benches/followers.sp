* GUMTIA followers, gains and output resistance
* ==============================================================================
* followers.sp  Follower gains from o2 and feedback output resistance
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
* Mode pin: gain from lg (0 normal, 1 low with the network at R_F/4)
.param lg = 0
vlg     lg    0     {lg * vdd}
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
* The network returns to the inputs, held at the receiver's input level
* below fb, so that it carries the ambient-light sinks' standing current as
* in the receiver. Set level to the input bench's input_level_v at the corner.
.param level = 0.6
xfbnet  inp   inn   fbp   fbn   0     lg                           gumtia_fbnet
vinp    indc  inp   0
vinn    indc  inn   0
vlevel  indc  0     dc {level}
coutp   outp  0     100f
coutn   outn  0     100f
* The unloaded pair draws the same standing current, set after the
* operating point, and takes an antiphase test current, off in the gain run
isinkp  fbpo  0     dc 0
isinkn  fbno  0     dc 0
itestp  0     fbpo  dc 0  ac 0
itestn  0     fbno  dc 0  ac 0

.control
set num_threads=1
save o2p o2n fbp fbn fbpo fbno outp outn vinp#branch vinn#branch
op
* inp returns to fbn and inn to fbp
let standing_n = -i(vinp)
let standing_p = -i(vinn)
let standing_ua = 1e6 * (standing_p + standing_n) / 2
print standing_ua
alter isinkp dc = standing_p
alter isinkn dc = standing_n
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
* Output resistance of the unloaded pair, o2 left to the fT doubler. It
* includes the fb averager, which loads the receiver's followers as well.
alter vo1p acmag = 0
alter vo1n acmag = 0
alter itestp acmag = 0.5
alter itestn acmag = -0.5
ac dec 20 100k 1g
let fb_output = mag(v(fbpo) - v(fbno))
meas ac fb_output_ohm find fb_output at=1meg
print fb_output_ohm
.endc
.end
