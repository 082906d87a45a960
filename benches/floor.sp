* GUMTIA floor clamp loop phase margin and ramp
* ==============================================================================
* floor.sp  Floor clamp loop opened at the clamp gate, and a supply ramp
* ==============================================================================
.include ../cells/gumtia.sp
.param ramp = 1u

* ------------------------------------------------------------------------------
* Receiver opened at the clamp gate
* ------------------------------------------------------------------------------
* The operating point and .ac take the DC value, the transient the ramp
vdd     vdd   0     dc {vdd} pwl(0 0 {ramp} {vdd})
xdut    inp inn outp outn vdd 0 o2p o2n o2p o2n vint vint o1cm o1cm fbcm fbcm
+       0 0 clampout clampgate                                   gumtia_open
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f
* The clamp rests off wherever the chain level sits under the floor, and a
* loop at rest has no gain to measure. Where it does, this current out of the
* replica divider's tap lifts the chain level 20 mV over the floor, so that
* the clamp carries it. The replica keeps its current and the vicm node its
* impedance, which a current forced into vicm would not leave them.
ilift   xdut.xbias.divide 0 dc 0
* Carries the ramp time into the control section
vramp   ramp_s 0    dc {ramp}
rramp   ramp_s 0    1meg

* Middlebrook probe between the clamp amplifier and the clamp gate
vprobe  clampgate clampout dc 0 ac 0
iprobe  0     clampgate dc 0 ac 0

.control
set num_threads=1
save clampout clampgate vprobe#branch xdut.vicm xdut.xbias.floor vdd ramp_s
* Lift from the rise of vicm for 1 uA
op
let ramp_time = v(ramp_s)
let floor_above_mv = (v(xdut.xbias.floor) - v(xdut.vicm)) * 1e3
let vicm_rest = v(xdut.vicm)
alter ilift dc = 1u
op
let lift_ohm = (v(xdut.vicm) - op1.vicm_rest) / 1u
let lift_ua = 0
if op1.floor_above_mv > 0
  let lift_ua = (op1.floor_above_mv + 20) * 1e-3 / lift_ohm * 1e6
end
let lift_a = lift_ua * 1e-6
let floor_above_mv = op1.floor_above_mv
print floor_above_mv lift_ua
alter ilift dc = $&lift_a
op
let clamp_gate_v = v(clampgate)
let clamp_over_mv = (v(xdut.vicm) - v(xdut.xbias.floor)) * 1e3
print clamp_gate_v clamp_over_mv
alter vprobe acmag = 1
ac dec 40 1k 10g
let tv = -v(clampout) / v(clampgate)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 10g
let iab = -i(vprobe)
let ti = -iab / (iab + 1)
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac t0_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover_hz
let pm_deg = 180 + phase_deg
let crossover_mhz = crossover_hz / 1e6
print pm_deg t0_db crossover_mhz
alter iprobe acmag = 0

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------
tran 10n 20u
let vicm_now = v(xdut.vicm)
let final = vicm_now[length(vicm_now) - 1]
let ramp_end = op1.ramp_time
meas tran vicm_low_v min v(xdut.vicm) from=$&ramp_end to=20u
let vicm_dip_mv = (final - vicm_low_v) * 1e3
let outside = time * (abs(vicm_now - final) gt 0.005)
let vicm_settle_us = (vecmax(outside) - op1.ramp_time) / 1e-6
if vicm_settle_us < 0
  let vicm_settle_us = 0
end
print vicm_dip_mv vicm_settle_us
.endc
.end
