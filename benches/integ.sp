* GUMTIA integrator amplifier phase margin
* ==============================================================================
* integ.sp  Integrator amplifier loop opened at its output, on the receiver
* ==============================================================================
.include ../cells/gumtia.sp

vdd     vdd      0        {vdd}

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
* The whole receiver, its own ambient-light loop closed, sets the level of the
* outputs that the integrator under test reads at this corner.
xdut    inp      inn      outp     outn     vdd      0        0        0        gumtia
cpdp    inp      0        0.3p
cpdn    inn      0        0.3p
cloadp  outp     0        100f
cloadn  outn     0        100f

* ------------------------------------------------------------------------------
* Integrator under test and its load
* ------------------------------------------------------------------------------
* A copy built from the cell's parts, so that its amplifier loop can open at
* the amplifier's output. It has its own bias cell and loads the outputs with
* 250 kohm more on each side. The hold switches are there and off, as after
* the start.
xbias   vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias
xsidep  outp     sump     vref     0        gumtia_integ_side
xsiden  outn     sumn     vint     0        gumtia_integ_side
xamp    vdd      0        sump     sumn     ampout   vbn      vbp      gumtia_integ_amp
xhold   vdd      0        sump     sumn     vint     vref     vbp      0        gumtia_integ_hold

* Transconductor, its inputs held at the receiver's input level
einp    inpd     0        inp      0        1
einn    innd     0        inn      0        1
rinp    inpd     inpt     1k
rinn    innd     innt     1k
xalcgm  vdd      0        vint     vref     inpt     innt     vbp      vbn      0        0 gumtia_alcgm

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* Middlebrook probe between the amplifier output and its load
vprobe  vint     ampout   dc 0 ac 0
iprobe  0        vint     dc 0 ac 0

* The integrator has no DC feedback of its own. A 1e12 H inductor closes one
* from vint, offset from outn so that vint rests at vref plus the receiver's
* output offset, as in the ambient-light loop.
ehold   dcfeed   outn     vint     vref     1
lhold   sumn     dcfeed   1e12

.control
set num_threads=1
save outp outn vint vref ampout vprobe#branch
op
let input_v = (v(outp) + v(outn)) / 2
let vint_rest_mv = (v(vint) - v(vref)) * 1e3
print input_v vint_rest_mv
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
