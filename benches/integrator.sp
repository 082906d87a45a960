* GUMTIA ambient-light integrator
* ==============================================================================
* integrator.sp  Transfer from the outputs to vint
* ==============================================================================
.include ../cells/gumtia_integ.sp
.include ../cells/gumtia_bias.sp
.include ../cells/gumtia_alcgm.sp

* The receiver outputs sit about 1 V below the supply
.param vocm = {vdd - 1.0}

vdd     vdd      0        {vdd}
xbias   vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias

* ------------------------------------------------------------------------------
* Output followers in antiphase, integrator and its load
* ------------------------------------------------------------------------------
vop     outpd    0        dc {vocm} ac 0.5
von     outnd    0        dc {vocm} ac 0.5 180
rop     outpd    outp     200
ron     outnd    outn     200
cop     outp     0        100f
con     outn     0        100f
xdut    vdd      0        outp     outn     vint     vref     vbn      vbp      0 gumtia_integ
vinp    inpd     0        0.75
vinn    innd     0        0.75
rinp    inpd     inp      1k
rinn    innd     inn      1k
xalcgm  vdd      0        vint     vref     inp      inn      vbp      vbn      0        0 gumtia_alcgm

* The integrator has no DC feedback of its own. A 1e12 H inductor closes one
* from vint, offset so that vint rests at vref as in the ambient-light loop;
* it reaches 1e-3 of the input resistor's admittance only below 0.04 Hz.
vhold   hold     0        {vocm}
ehold   dcfeed   hold     vint     vref     1
lhold   xdut.sumn dcfeed  1e12

.control
set num_threads=1
save vint vref outp outn
ac dec 20 1 10meg
let gain = mag((v(vint) - v(vref)) / (v(outp) - v(outn)))
meas ac gain_1hz find gain at=1
meas ac gain_1k find gain at=1k
* The gain at 1 kHz, times 1 kHz, is the unity-gain frequency in kHz
let unity_khz = gain_1k
* The DC gain is at least the gain at 1 Hz
let gain_1hz_db = 20 * log10(gain_1hz)
print unity_khz gain_1hz_db
.endc
.end
