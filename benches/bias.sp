* GUMTIA bias cell levels and start-up
* ==============================================================================
* bias.sp  Bias levels, unit currents and start-up from a ramp
* ==============================================================================
.include ../cells/gumtia_bias.sp
.param ramp = 1u

* ------------------------------------------------------------------------------
* Bias cell on a ramped supply
* ------------------------------------------------------------------------------
* The operating point takes the DC value, the transient the ramp from 0 V
vdd     vdd     0       dc {vdd} pwl(0 0 {ramp} {vdd})
xdut    vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias
* Mirror gates of the receiver
cvbn    vbn     0       3p
cvbp    vbp     vdd     3p
* Carries the ramp time into the control section
vramp   ramp_s  0       dc {ramp}
rramp   ramp_s  0       1meg

* ------------------------------------------------------------------------------
* Unit devices and cascode on their own supply
* ------------------------------------------------------------------------------
vtest   vtest   0       dc {vdd} pwl(0 0 {ramp} {vdd})
vnlow   nlow    0       0.2
vnmid   nmid    0       0.9
vpmid   vtest   pmid    0.9
xnlow   nlow    vbn     0       0      sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xnmid   nmid    vbn     0       0      sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xpmid   pmid    vbp     vtest   vtest  sky130_fd_pr__pfet_01v8 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
* Cascode at a fixed 90 uA
xcasfix vtest   vbc     foldfix 0      sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
ifold   foldfix 0       90u
* Cascode on a nine-unit sink, its current following the bias
xcastrk vtest   vbc     foldtrk 0      sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xsink   foldtrk vbn     0       0      sky130_fd_pr__nfet_01v8 w=9  l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* Trapezoidal integration leaves a 3 % ripple on the supply current at a 20 ns step
.options method=gear

.control
set num_threads=1
save vdd vdd#branch ramp_s vbn vbp vbc vcm1 vicm vref foldfix foldtrk vnlow#branch vnmid#branch vpmid#branch
* Started operating point
op
let started_ua = -i(vdd) * 1e6
let ramp_time = v(ramp_s)
print started_ua
* The started point must be the working one, not a zero-current state
if started_ua < 20
  echo "bias: started operating point below 20 uA, no figure"
  quit
end

* Ramp
let stop = ramp_time + 30u
tran 5n $&stop 0 20n
let last = length(time) - 1
let isup = -i(vdd) * 1e6
let final_ua = isup[last]
let match_pct = 100 * (final_ua / op1.started_ua - 1)

* Levels
let vbn_v = v(vbn)[last]
let vbp_sg_v = v(vdd)[last] - v(vbp)[last]
let vbc_v = v(vbc)[last]
let vcm1_drop_v = v(vdd)[last] - v(vcm1)[last]
let vicm_v = v(vicm)[last]
let vref_v = v(vref)[last]
let vicm_vref_v = vicm_v - vref_v
let fold_v = v(foldfix)[last]
let fold_tracking_v = v(foldtrk)[last]
let n_low_ua = -i(vnlow)[last] * 1e6
let n_mid_ua = -i(vnmid)[last] * 1e6
let p_mid_ua = -i(vpmid)[last] * 1e6
print final_ua match_pct vbn_v vbp_sg_v vbc_v vcm1_drop_v vicm_v vref_v vicm_vref_v
print fold_v fold_tracking_v n_low_ua n_mid_ua p_mid_ua

* Settling
* Time is monotonic, so the largest time of a failing point is the last one
let i_ok = abs(isup - op1.started_ua) le 0.02 * op1.started_ua
if i_ok[last] < 0.5
  echo "bias: supply current away from the started point at the end, no figure"
  quit
end
let settle_us = (vecmax(time * (1 - i_ok)) - op1.ramp_time) / 1e-6
if settle_us < 0
  let settle_us = 0
end
let l_ok = abs(v(vbn) - v(vbn)[last]) le 1m
let l_ok = l_ok * (abs(v(vbp) - v(vbp)[last]) le 1m) * (abs(v(vbc) - v(vbc)[last]) le 1m)
let l_ok = l_ok * (abs(v(vcm1) - v(vcm1)[last]) le 1m) * (abs(v(vicm) - v(vicm)[last]) le 1m)
let l_ok = l_ok * (abs(v(vref) - v(vref)[last]) le 1m)
let levels_us = (vecmax(time * (1 - l_ok)) - op1.ramp_time) / 1e-6
if levels_us < 0
  let levels_us = 0
end
print settle_us levels_us
.endc
.end
