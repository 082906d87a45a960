* GUMTIA common-mode loop phase margins
* ==============================================================================
* cmfb.sp  o1 and input common-mode loops, each opened at a cell port
* ==============================================================================
.include ../cells/gumtia.sp

* ------------------------------------------------------------------------------
* Receiver opened at the two sense inputs
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 o2p o2n o2p o2n vint vint o1cm o1sense fbcm fbcm_icm
+       0 lg clamp clamp                                         gumtia_open
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

* Middlebrook probes between each averager and the amplifier input it drives;
* no DC across them
vprobe1 o1sense o1cm dc 0 ac 0
iprobe1 0     o1sense dc 0 ac 0
vprobe2 fbcm_icm fbcm dc 0 ac 0
iprobe2 0     fbcm_icm dc 0 ac 0

.control
set num_threads=1
save o1cm o1sense fbcm fbcm_icm vprobe1#branch vprobe2#branch
* ------------------------------------------------------------------------------
* o1 common-mode loop
* ------------------------------------------------------------------------------
alter vprobe1 acmag = 1
ac dec 40 1k 10g
let tv = -v(o1cm) / v(o1sense)
alter vprobe1 acmag = 0
alter iprobe1 acmag = 1
ac dec 40 1k 10g
let iab = -i(vprobe1)
let ti = -iab / (iab + 1)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac o1_t0_db find loop_db at=10k
meas ac o1_crossover_hz when loop_db=0 fall=1
meas ac o1_phase_deg find loop_deg at=o1_crossover_hz
let o1_pm_deg = 180 + o1_phase_deg
print o1_pm_deg o1_t0_db
alter iprobe1 acmag = 0

* ------------------------------------------------------------------------------
* Input common-mode loop
* ------------------------------------------------------------------------------
alter vprobe2 acmag = 1
ac dec 40 1k 10g
let tv = -v(fbcm) / v(fbcm_icm)
alter vprobe2 acmag = 0
alter iprobe2 acmag = 1
ac dec 40 1k 10g
let iab = -i(vprobe2)
let ti = -iab / (iab + 1)
let tv = ac3.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac icm_t0_db find loop_db at=10k
meas ac icm_crossover_hz when loop_db=0 fall=1
meas ac icm_phase_deg find loop_deg at=icm_crossover_hz
let icm_pm_deg = 180 + icm_phase_deg
print icm_pm_deg icm_t0_db
.endc
.end
