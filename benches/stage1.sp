* GUMTIA first stage, gain-bandwidth
* ==============================================================================
* stage1.sp  Gain, pole and GBW of the first stage into the fT doubler
* ==============================================================================
.include ../cells/gumtia_stage1.sp
.include ../cells/gumtia_bias.sp
.include ../cells/gumtia_ftd.sp

* ------------------------------------------------------------------------------
* Supply, bias and stage
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
xbias   vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias
xdut    vdd   0     inp   inn   o1p   o1n   o1cm  o1cm  vbp   vbn   vbc   vcm1
+                                                                  gumtia_stage1
xftd    vdd   0     o1p   o1n   o1cm  o2p   o2n   fbcm  vicm  0    gumtia_ftd
* The fT doubler's common-mode input rests at vicm, its loop balanced
rfbcm   fbcm  vicm  10k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Antiphase drive about vicm through R_F, photodiode on each input
vinp    srcp  vicm  dc 0 ac 0.5
vinn    srcn  vicm  dc 0 ac 0.5 180
rinp    srcp  inp   650
rinn    srcn  inn   650
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p

.control
set num_threads=1
save o1p o1n inp inn
ac dec 40 10k 10g
let a1 = (v(o1p) - v(o1n)) / (v(inp) - v(inn))
let a1_mag = mag(a1)
meas ac a1_low find a1_mag at=1meg
let a1_db = 20 * log10(a1_low)
let a1_corner = a1_low / sqrt(2)
meas ac pole_hz when a1_mag=a1_corner fall=1
let pole_mhz = pole_hz / 1e6
let gbw_mhz = a1_low * pole_mhz
print a1_db pole_mhz gbw_mhz
wrdata a1.txt a1
.endc
.end
