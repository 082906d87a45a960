* GUMTIA output offset after release from power-down
* ==============================================================================
* release.sp  pd pulse under ambient light, offset 20 us after release
* ==============================================================================
.include ../cells/gumtia.sp
.param ambient = 50u pulse = 2u

* ------------------------------------------------------------------------------
* Receiver, host pin and photodiode
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Power-down from 1 us for the pulse, 1 ns edges
vpd     pd    0     pwl(0 0 1u 0 1.001u {vdd} {1.001u + pulse} {vdd} {1.002u + pulse} 0)
xdut    inp inn outp outn vdd 0 pd 0                               gumtia
* Ambient into inp through power-down and release, from the photodiode's
* own cathode supply
vcathode cathode 0  {vdd}
iphotop cathode inp dc {ambient}
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
dphotop inp   cathode photodiode
dphoton inn   cathode photodiode
.model photodiode d is=1e-14 n=1
cloadp  outp  0     100f
cloadn  outn  0     100f
* Carries the release time into the control section
vfall   fall_s 0    dc {1.002u + pulse}
rfall   fall_s 0    1meg

.control
set num_threads=1
save outp outn xdut.vint fall_s inp
op
let fall = v(fall_s)
let stop = fall + 21u
tran 10n $&stop 0 100n
let vod = v(outp) - v(outn)
set wr_vecnames
wrdata release.txt vod v(xdut.vint)
let fall = op1.fall
let at_20us = fall + 20u
meas tran vod_release find vod at=$&at_20us
let offset_mv = abs(vod_release) * 1e3
* Last time outside each window, from release
let outside_25 = time * (abs(vod) gt 0.025) * (time ge fall)
let outside_5  = time * (abs(vod) gt 0.005) * (time ge fall)
let vod_25mv_us = (vecmax(outside_25) - fall) / 1e-6
let vod_5mv_us  = (vecmax(outside_5) - fall) / 1e-6
if vod_25mv_us < 0
  let vod_25mv_us = 0
end
if vod_5mv_us < 0
  let vod_5mv_us = 0
end
print offset_mv vod_25mv_us vod_5mv_us
.endc
.end
