* GUMTIA ambient-light transconductor
* ==============================================================================
* alcgm.sp  Transconductance, gate-filter pole and range into the inputs
* ==============================================================================
.include ../cells/gumtia_alcgm.sp
.include ../cells/gumtia_bias.sp

vdd     vdd   0     {vdd}
* Mode pin: gain from lg (0 normal, 1 low with the further sinks)
.param lg = 0
vlg     lg    0     {lg * vdd}
xbias   vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias

* ------------------------------------------------------------------------------
* Transconductor between held inputs
* ------------------------------------------------------------------------------
* The loop holds the inputs at vicm; the sources there read the sunk current
einputs indc  0     vicm  0     1
vinp    indc  inp   0
vinn    indc  inn   0
xdut    vdd   0     vint  vref  inp   inn   vbp   vbn   lg    0    gumtia_alcgm
* vint about vref, swept for the range and driven for the small signal
.param offset = 0
ebase   base  0     vref  0     1
vdrive  vint  base  dc {offset} ac 1

.control
set num_threads=1
save vint vref lg vinp#branch vinn#branch
* Small signal, current sunk from inp less that from inn
ac dec 20 100 100meg
let gm = mag(vinp#branch - vinn#branch)
meas ac gm_low find gm at=1k
let gm_us = gm_low * 1e6
let gm_corner = gm_low / sqrt(2)
meas ac pole_hz when gm=gm_corner fall=1
let pole_khz = pole_hz / 1e3
print gm_us pole_khz
* Large signal, the difference current 0.5 V either side of vref
dc vdrive -0.5 0.5 0.5
let sunk = vinp#branch - vinn#branch
let high_ua = sunk[2] * 1e6
let low_ua = sunk[0] * 1e6
let range_ua = (high_ua - low_ua) / 2
print high_ua low_ua range_ua
.endc
.end
