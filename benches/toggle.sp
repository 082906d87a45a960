* GUMTIA output offset after a gain toggle
* ==============================================================================
* toggle.sp  lg edge with 50 uA of ambient cancelled, offset 20 us later
* ==============================================================================
.include ../cells/gumtia.sp
.param start_lg = 0

* ------------------------------------------------------------------------------
* Receiver, host pin and photodiode
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Gain from start_lg, toggled at 1 us with a 1 ns edge
vlg     lg    0     pwl(0 {start_lg * vdd} 1u {start_lg * vdd} 1.001u {(1 - start_lg) * vdd})
xdut    inp inn outp outn vdd 0 0 lg                               gumtia
* 50 uA into inp, inside the range of either gain
vcathode cathode 0  {vdd}
iphotop cathode inp dc 50u
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
dphotop inp   cathode photodiode
dphoton inn   cathode photodiode
.model photodiode d is=1e-14 n=1
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save outp outn xdut.vint
tran 10n 21u 0 100n
let vod = v(outp) - v(outn)
set wr_vecnames
wrdata toggle.txt vod v(xdut.vint)
meas tran vint_before_v find v(xdut.vint) at=0.9u
meas tran vint_after_v  find v(xdut.vint) at=21u
let vod_size = abs(vod)
meas tran vod_peak_v    max  vod_size from=1u to=21u
meas tran vod_toggle    find vod at=21u
let offset_mv = abs(vod_toggle) * 1e3
let vod_peak_mv = vod_peak_v * 1e3
let vint_step_v = vint_after_v - vint_before_v
let outside_5 = time * (abs(vod) gt 0.005) * (time ge 1u)
let vod_5mv_us = (vecmax(outside_5) - 1u) / 1e-6
if vod_5mv_us < 0
  let vod_5mv_us = 0
end
print offset_mv vod_peak_mv vint_step_v vod_5mv_us
.endc
.end
