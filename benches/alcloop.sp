* GUMTIA ambient-light cancellation loop phase margin
* ==============================================================================
* alcloop.sp  ALC loop opened between integrator and transconductor
* ==============================================================================
.include ../cells/gumtia.sp

vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 o2p o2n o2p o2n vint vint_alc o1cm o1cm fbcm fbcm
+       0 lg clamp clamp                                         gumtia_open
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

* Middlebrook probe, integrator on one side and transconductor gate on the other
vprobe  vint_alc vint dc 0 ac 0
iprobe  0     vint_alc dc 0 ac 0

.control
set num_threads=1
save vint vint_alc vprobe#branch
alter vprobe acmag = 1
ac dec 40 10 1g
let tv = -v(vint) / v(vint_alc)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let iab = -i(vprobe)
let ti = -iab / (iab + 1)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover_hz
let pm_deg = 180 + phase_deg
let crossover_khz = crossover_hz / 1e3
print pm_deg crossover_khz
.endc
.end
