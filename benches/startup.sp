* GUMTIA start-up from a 0 V supply ramp
* ==============================================================================
* startup.sp  Settling of current and levels after a supply ramp
* ==============================================================================
.include ../cells/gumtia.sp
.param ramp = 1u pd_hold = 0
.param pd_level = {pd_hold > 0 ? vdd : 0}

* ------------------------------------------------------------------------------
* Receiver on a ramped supply
* ------------------------------------------------------------------------------
* The operating point takes the DC value, the transient the ramp from 0 V
vdd     vdd   0     dc {vdd} pwl(0 0 {ramp} {vdd})
* pd low, or held high by the host through the ramp and for pd_hold after it
vpd     pd    0     pwl(0 0 {ramp} {pd_level} {ramp + pd_hold + 1n} {pd_level} {ramp + pd_hold + 2n} 0)
xdut    inp inn outp outn vdd 0 pd 0                               gumtia
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f
* Carries the time of the start, the ramp's end or pd's release, into the
* control section
vramp   ramp_s 0    dc {ramp + pd_hold}
rramp   ramp_s 0    1meg

.control
set num_threads=1
save vdd vdd#branch ramp_s inp inn xdut.xopen.o1p xdut.xopen.o1n xdut.o1cm xdut.o2p xdut.o2n
save xdut.xopen.vicm xdut.xopen.vcm1 xdut.fbcm xdut.vint outp outn
save xdut.xopen.vbn
* Started operating point
op
let started_ma = -i(vdd) * 1e3
let supply = v(vdd)
let vi_op = v(inp)
let o1_op = v(xdut.o1cm)
let o2_op = (v(xdut.o2p) + v(xdut.o2n)) / 2
let vint_op = v(xdut.vint)
let ramp_time = v(ramp_s)
print started_ma
* The started point must be the working one, not a zero-current state
if started_ma < 1.5
  echo "startup: started operating point below 1.5 mA, no figure"
  quit
end

* Ramp
let stop = ramp_time + 30u
tran 10n $&stop
set wr_vecnames
wrdata startup.txt v(vdd) v(outp) v(outn) v(xdut.xopen.vbn) v(xdut.vint)
.include settle.inc
if ok[last] < 0.5
  echo "startup: current or levels outside their windows at the end, no figure"
  quit
end
* Time is monotonic, so the largest time of a failing point is the last one
let settled_s = vecmax(time * (1 - ok))
let settle_us = (settled_s - op1.ramp_time) / 1e-6
if settle_us < 0
  let settle_us = 0
end
* Entry of |Vod| into 25 and 5 mV for good, after the ramp
let vod_abs = abs(v(outp) - v(outn))
let outside_25_s = vecmax(time * (vod_abs gt 0.025))
let outside_5_s = vecmax(time * (vod_abs gt 0.005))
let vod_25mv_us = (outside_25_s - op1.ramp_time) / 1e-6
let vod_5mv_us = (outside_5_s - op1.ramp_time) / 1e-6
if vod_25mv_us < 0
  let vod_25mv_us = 0
end
if vod_5mv_us < 0
  let vod_5mv_us = 0
end
print settle_us vod_25mv_us vod_5mv_us
.endc
.end
