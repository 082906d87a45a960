* GUMTIA output offset after an ambient step
* ==============================================================================
* dcstep.sp  50 uA DC step into inp, offset 20 us later
* ==============================================================================
.include ../cells/gumtia.sp

vdd     vdd   0     {vdd}
xdut    inp inn outp outn vdd 0                                    gumtia
* 50 uA into inp from 1 us, 100 ps edge
iamb    0     inp   dc 0 pwl(0 0 1u 0 1.0001u 50u)
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save outp outn xdut.vint
tran 10n 21u
let vod = v(outp) - v(outn)
meas tran vod_before find vod at=0.9u
meas tran vod_after  find vod at=21u
meas tran vint_v     find v(xdut.vint) at=21u
meas tran vod_peak_v max  vod from=1u to=21u
let offset_mv = abs(vod_after) * 1e3
print offset_mv
.endc
.end
