* GUMTIA integrator amplifier phase margin
* ==============================================================================
* integ.sp  Integrator amplifier loop opened at its output
* ==============================================================================
.include ../cells/gumtia_integ.sp
.include ../cells/gumtia_bias.sp
.include ../cells/gumtia_alcgm.sp

* The receiver outputs sit about 1 V below the supply
.param vocm = {vdd - 1.0}

vdd     vdd      0        {vdd}
xbias   vdd 0 vbp vbn vbc vcm1 vicm vref                           gumtia_bias

* ------------------------------------------------------------------------------
* Receiver outputs, integrator and load
* ------------------------------------------------------------------------------
* Output followers
vop     outpd    0        {vocm}
von     outnd    0        {vocm}
rop     outpd    outp     200
ron     outnd    outn     200
cop     outp     0        100f
con     outn     0        100f

* Integrator
xsidep  outp     sump     vref     0        gumtia_integ_side
xsiden  outn     sumn     vint     0        gumtia_integ_side
xamp    vdd      0        sump     sumn     ampout   vbn      vbp      gumtia_integ_amp

* Transconductor
vinp    inpd     0        0.75
vinn    innd     0        0.75
rinp    inpd     inp      1k
rinn    innd     inn      1k
xalcgm  vdd      0        vint     vref     inp      inn      vbp      vbn      gumtia_alcgm

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* Middlebrook probe between the amplifier output and its load
vprobe  vint     ampout   dc 0 ac 0
iprobe  0        vint     dc 0 ac 0

* The integrator has no DC feedback of its own. A 1e12 H inductor closes one
* from vint, offset so that vint rests at vref as in the ambient-light loop.
vhold   hold     0        {vocm}
ehold   dcfeed   hold     vint     vref     1
lhold   sumn     dcfeed   1e12

.control
set num_threads=1
save vint vref ampout vprobe#branch
op
let vint_rest_mv = (v(vint) - v(vref)) * 1e3
print vint_rest_mv
alter vprobe acmag = 1
ac dec 40 1k 1g
let tv = -v(ampout) / v(vint)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let iab = -i(vprobe)
let ti = -iab / (iab + 1)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover_hz
let pm_deg = 180 + phase_deg
let ugf_hz = crossover_hz
print pm_deg ugf_hz
.endc
.end
