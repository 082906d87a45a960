* ==============================================================================
* gumtia_bias.sp  Constant-gm bias, start-up and reference levels
* ==============================================================================
.subckt gumtia_bias vdd vss vbp vbn vbc vcm1 vicm vref pd clampout clampgate

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* The core devices keep the unit W/L at eight times the unit width and length.
* The loop roughly doubles their offsets in the bias current, and at this size
* their share of its mismatch sigma is about 2 %.
* core PMOS pair, W/L of the PMOS unit
xcorep1       pmos_gate    pmos_gate vdd          vdd sky130_fd_pr__pfet_01v8     w=16   l=4          ad=4.64   as=4.64   pd=32.58 ps=32.58
xcorep2       nmos_gate    pmos_gate vdd          vdd sky130_fd_pr__pfet_01v8     w=16   l=4          ad=4.64   as=4.64   pd=32.58 ps=32.58
* core NMOS diode, W/L of the NMOS unit
xcoren        nmos_gate    nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8    l=4          ad=2.32   as=2.32   pd=16.58 ps=16.58
* four diodes wide, K = 4, so gm of the diode is 1/R in square law
xcorewide1    pmos_gate    nmos_gate degeneration vss sky130_fd_pr__nfet_01v8     w=8    l=4          ad=2.32   as=2.32   pd=16.58 ps=16.58
xcorewide2    pmos_gate    nmos_gate degeneration vss sky130_fd_pr__nfet_01v8     w=8    l=4          ad=2.32   as=2.32   pd=16.58 ps=16.58
xcorewide3    pmos_gate    nmos_gate degeneration vss sky130_fd_pr__nfet_01v8     w=8    l=4          ad=2.32   as=2.32   pd=16.58 ps=16.58
xcorewide4    pmos_gate    nmos_gate degeneration vss sky130_fd_pr__nfet_01v8     w=8    l=4          ad=2.32   as=2.32   pd=16.58 ps=16.58
* 8.6 kohm, length sets 10 uA in a unit NMOS at Vds = 0.9 V, typical corner
xrcore        degeneration vss       vss              sky130_fd_pr__res_high_po   w=1.41 l=36

* ------------------------------------------------------------------------------
* Mirror references
* ------------------------------------------------------------------------------
* core PMOS copies, 10 uA each
xnfeed1       vbn          pmos_gate vdd          vdd sky130_fd_pr__pfet_01v8     w=16   l=4          ad=4.64   as=4.64   pd=32.58 ps=32.58
xnfeed2       vbn          pmos_gate vdd          vdd sky130_fd_pr__pfet_01v8     w=16   l=4          ad=4.64   as=4.64   pd=32.58 ps=32.58
* two NMOS units, doubled area for a 1.4 times smaller inherited offset
xndiode1      vbn          vbn       vss          vss sky130_fd_pr__nfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58
xndiode2      vbn          vbn       vss          vss sky130_fd_pr__nfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58
* core NMOS copies, 8.3 um sets 10 uA in a unit PMOS at Vsd = 0.9 V
xpfeed1       vbp          nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.3  l=4          ad=2.407  as=2.407  pd=17.18 ps=17.18
xpfeed2       vbp          nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.3  l=4          ad=2.407  as=2.407  pd=17.18 ps=17.18
* two PMOS units of 4/0.5 um at 2.5 uA/um, so every PMOS source on vbp keeps
* its Vdsat near 0.17 V at tt and 0.12 V at ss_cold
xpdiode1      vbp          vbp       vdd          vdd sky130_fd_pr__pfet_01v8     w=4    l=0.5        ad=1.16   as=1.16   pd=8.58  ps=8.58
xpdiode2      vbp          vbp       vdd          vdd sky130_fd_pr__pfet_01v8     w=4    l=0.5        ad=1.16   as=1.16   pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Two pull-ups of the narrowest and longest binned size in series keep the
* start-up at 0.15 to 0.5 uA once the core runs.
* The first pull-up's gate sits on pd, so that power-down stops the start-up
* current too.
xpull1        stack        pd        vdd          vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20         ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpull2        start        vss       stack        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20         ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* NMOS unit, outpulls the pull-ups above a few percent of the core current
xdetect       start        nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58
* NMOS units, peaks of 8 to 77 uA into the core while start is high
xinjectn      vdd          start     nmos_gate    vss sky130_fd_pr__nfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58
xinjectp      pmos_gate    start     vss          vss sky130_fd_pr__nfet_01v8     w=1    l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------
* The fold replica sits a low-threshold Vgs below vbn. Both drops carry the bias
* current, so the fold level moves 45 mV over the corners where a 0.27 V
* resistor drop carrying that current would move 190 mV.
* core PMOS copies, 20 uA into the replica
xcascodefeed1 vbc          pmos_gate vdd          vdd sky130_fd_pr__pfet_01v8     w=16   l=4          ad=4.64   as=4.64   pd=32.58 ps=32.58
xcascodefeed2 vbc          pmos_gate vdd          vdd sky130_fd_pr__pfet_01v8     w=16   l=4          ad=4.64   as=4.64   pd=32.58 ps=32.58
* 9 uA/um, the density of the W=10 cascode at 90 uA
xcascode      vbc          vbc       fold         vss sky130_fd_pr__nfet_01v8     w=2.22 l=0.5        ad=0.6438 as=0.6438 pd=5.02  ps=5.02
* width sets the fold level to 0.31 V, which leaves the fold sinks 48 mV over
* Vdsat at ff_hot; the 4 um length flattens it over corners
xfollower     vdd          vbn       fold         vss sky130_fd_pr__nfet_01v8_lvt w=43 l=4     nf=8 ad=6.235  as=7.7937  pd=45.32 ps=56.65
* core NMOS copies, 30 uA, the follower takes the 10 uA the replica leaves
xfoldsink1    fold         nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.3  l=4          ad=2.407  as=2.407  pd=17.18 ps=17.18
xfoldsink2    fold         nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.3  l=4          ad=2.407  as=2.407  pd=17.18 ps=17.18
xfoldsink3    fold         nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.3  l=4          ad=2.407  as=2.407  pd=17.18 ps=17.18

* ------------------------------------------------------------------------------
* Common-mode references
* ------------------------------------------------------------------------------
* 37.8 kohm, 0.45 V at 11.9 uA. The upper 15.7 kohm, 0.19 V at tt, sets the
* floor on the o2 drop.
xrfloor       vdd          floorgate vss              sky130_fd_pr__res_high_po   w=1.41 l=67
xrcommon      floorgate    vcm1      vss              sky130_fd_pr__res_high_po   w=1.41 l=94.7
* Feedback-follower replica, 1/38 of its width at its 28 uA/um. Its drain sits
* on vcm1, so the vcm1 current biases it and the floor needs no branch of its own.
xfloorreplica vcm1         floorgate floor        vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* core NMOS copy, 11.9 uA through vcm1 and the replica
xcommonsink   floor        nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=9.55 l=4          ad=2.7695 as=2.7695 pd=19.68 ps=19.68
* Input-pair replica at the pair's 5 uA/um, drain 1.25 Vsg below vdd through
* the divider, so that the margin grows with the PMOS threshold at slow and cold
xreplica      margin       divide    vdd          vdd sky130_fd_pr__pfet_01v8     w=3.6  l=0.15       ad=1.044  as=1.044  pd=7.78  ps=7.78
* 320 and 80 kohm, about 2 uA against the 20 uA of the chain
xrdivtop      vdd          divide    vss              sky130_fd_pr__res_high_po   w=0.35 l=344
xrdivbottom   divide       margin    vss              sky130_fd_pr__res_high_po   w=0.35 l=86
* 5 kohm, the part of the margin that carries the bias current
xrinput       margin       vicm      vss              sky130_fd_pr__res_high_po   w=1.41 l=20.5
* core NMOS copies, 8.1 um sets 20 uA through the chain
xchainsink1   vicm         nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.1  l=4          ad=2.349  as=2.349  pd=16.78 ps=16.78
xchainsink2   vicm         nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.1  l=4          ad=2.349  as=2.349  pd=16.78 ps=16.78
* Second replica at 5 uA/um for the ALC reference, 0.1 V below it at 10 uA
xreferencediode reference  reference refsupply    vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58  ps=4.58
* Opens the reference branch in power-down, where the integrator's reset ties
* vref through 250 kohm to the held outputs. 4 um drops 3 mV at 10 uA, and
* L = 0.18 um keeps its leakage to nanoamperes at ff_hot.
xpdreference  refsupply    pd        vdd          vdd sky130_fd_pr__pfet_01v8     w=4    l=0.18       ad=1.16   as=1.16   pd=8.58  ps=8.58
xrreference   reference    vref      vss              sky130_fd_pr__res_high_po   w=1.41 l=42.4
xreferencesink vref        nmos_gate vss          vss sky130_fd_pr__nfet_01v8     w=8.1  l=4          ad=2.349  as=2.349  pd=16.78 ps=16.78

* ------------------------------------------------------------------------------
* Input level floor
* ------------------------------------------------------------------------------
* vicm is the lower of the chain level and floor. floor sits one follower Vgs
* below floorgate, so the input common-mode loop leaves the o2 loads at least
* the drop of xrfloor plus the replica's Vgs excess, 0.30 V at worst. At tt
* floor sits 64 mV above vicm, three mismatch sigma, and the clamp is off.
* core PMOS copy, 1 uA tail
xfloortail    floortail    pmos_gate vdd          vdd sky130_fd_pr__pfet_01v8     w=1.2  l=4          ad=0.348  as=0.348  pd=2.98  ps=2.98
* lvt for room at 1.62 V, 0.5 um long against offset from the unequal drains
xfloorsense   floormirror  vicm      floortail    vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5        ad=2.32   as=2.32   pd=16.58 ps=16.58
xfloorlevel   clampout     floor     floortail    vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5        ad=2.32   as=2.32   pd=16.58 ps=16.58
* Mirror load, 1/2 um so that its Vgs at 0.5 uA leaves the lvt pair room and
* its offset stays small. While vicm is below floor it holds the clamp gate
* near vss, and xfloormirror2 rests in triode carrying almost nothing.
xfloormirror1 floormirror  floormirror vss        vss sky130_fd_pr__nfet_01v8     w=1    l=2          ad=0.29   as=0.29   pd=2.58  ps=2.58
xfloormirror2 clampout     floormirror vss        vss sky130_fd_pr__nfet_01v8     w=1    l=2          ad=0.29   as=0.29   pd=2.58  ps=2.58
* Up to 16 uA out of vicm, through the 5 kohm and the replica above it. Its
* gate is a port of its own, where the floor bench opens the loop.
xfloorclamp   vicm         clampgate  vss         vss sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16   as=1.16   pd=8.58  ps=8.58
* 1 pF, dominant pole of the clamp loop, 78 degrees or more
xcfloor       clampout     vss                        sky130_fd_pr__cap_mim_m3_1  w=22   l=22

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Weak pull-down, 1.8 to 7.0 uA from a driven pin, so that an open pin leaves
* the receiver on. Two of 8 um in series, since the kit's nfet_01v8 of
* L = 20 um stops ss_cold with a negative Pclm.
xpdweak1      pd           vdd       pdweak       vss sky130_fd_pr__nfet_01v8     w=0.42 l=8          ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpdweak2      pdweak       vdd       vss          vss sky130_fd_pr__nfet_01v8     w=0.42 l=8          ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Minimum inverter, it drives two small gates
xpdinvp       pdb          pd        vdd          vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpdinvn       pdb          pd        vss          vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Core gates to their off rails and the start node held low. The core then
* cannot hold itself on, and on release the start-up runs as after a ramp.
xpdcorep      pmos_gate    pdb       vdd          vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58  ps=2.58
xpdcoren      nmos_gate    pd        vss          vss sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58  ps=2.58
xpdstart      start        pd        vss          vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Mirror gates off within nanoseconds, rather than through the diodes' leakage
xpdvbp        vbp          pdb       vdd          vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58  ps=2.58
xpdvbn        vbn          pd        vss          vss sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58  ps=2.58
xpdvbc        vbc          pd        vss          vss sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58  ps=2.58
* The floor clamp gate cannot drift up and pull vicm down while its mirror is
* off.
xpdclamp      clampout     pd        vss          vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Bypass capacitors
* ------------------------------------------------------------------------------
* vcm1 and vicm hang from vdd and drive gates only, so they are bypassed to vdd
* and follow supply ripple as the loads and the input pair do.
* 1.8 pF each, 30 um is the largest plate the kit generator draws
xccommon      vcm1         vdd                        sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcinput       vicm         vdd                        sky130_fd_pr__cap_mim_m3_1  w=30   l=30
* Bypass vref to vss. At power-up its replica then charges it through
* 10 kohm. A cap to vdd would start it at vdd and leave the 10 uA sink to slew
* it down. 7.2 pF on about 20 kohm (10 kohm and the replica's 1/gm) puts the
* vref noise pole near 1.1 MHz, where the sink gate filter already takes the
* pair's noise, and lets vref settle within a microsecond of a release from
* power-down, where it starts from vss. 21.6 pF left 4.5 us at ss_cold.
xcreference1  vref         vss                        sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference2  vref         vss                        sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference3  vref         vss                        sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference4  vref         vss                        sky130_fd_pr__cap_mim_m3_1  w=30   l=30

.ends gumtia_bias
