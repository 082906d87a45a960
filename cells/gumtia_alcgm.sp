* ==============================================================================
* gumtia_alcgm.sp  Ambient-light transconductor mirrored into the input sinks
* ==============================================================================
.subckt gumtia_alcgm vdd vss vint vref inp inn vbp vbn lg pd

* ------------------------------------------------------------------------------
* Degenerated PMOS pair
* ------------------------------------------------------------------------------
* 18 units, 174 uA at tt and 111 uA at ss_cold, so that the fold still drives
* the 50 uA step at ss_cold under mismatch
xtail    tail       vbp        vdd        vdd        sky130_fd_pr__pfet_01v8 w=72    l=0.5   nf=18  ad=10.44 as=11.6 pd=77.22 ps=85.8
* 0.5 kohm each, Gm 0.51 mS at tt, near the 0.50 mS of the first cell
xra      tail       sourcea    vss        sky130_fd_pr__res_high_po w=2 l=1.85
xrb      tail       sourceb    vss        sky130_fd_pr__res_high_po w=2 l=1.85
* lvt, bulk at the tail in its own nwell. The 0.25 V lower Vsg lets vref sit
* 0.55 V above ground at ss_cold, which gives vint 0.3 V of room both ways.
* Each drain feeds the sink of the other input, which keeps the loop's sign.
xpa      topn       vint       sourcea    tail       sky130_fd_pr__pfet_01v8_lvt w=80    l=0.35  nf=10  ad=11.6 as=13.92 pd=82.9 ps=99.48
xpb      topp       vref       sourceb    tail       sky130_fd_pr__pfet_01v8_lvt w=80    l=0.35  nf=10  ad=11.6 as=13.92 pd=82.9 ps=99.48

* ------------------------------------------------------------------------------
* Fold and bleed
* ------------------------------------------------------------------------------
* Six units draw a fixed share of each drain current before the fold
* resistor. The sinks then stand at 44 uA at tt, yet the fold still reaches
* the full step, and the off side falls toward a few uA.
xbleedp  topp       vbn        vss        vss        sky130_fd_pr__nfet_01v8 w=6     l=0.5   nf=6   ad=0.87 as=1.16 pd=7.74 ps=10.32
xbleedn  topn       vbn        vss        vss        sky130_fd_pr__nfet_01v8 w=6     l=0.5   nf=6   ad=0.87 as=1.16 pd=7.74 ps=10.32
* 1.1 kohm lifts the bleed drains over the fold at rest
xrtopp   topp       foldp      vss        sky130_fd_pr__res_high_po w=2 l=5.79
xrtopn   topn       foldn      vss        sky130_fd_pr__res_high_po w=2 l=5.79
* 5.7 kohm, 1.5 times the sink degeneration, sets the mirror ratio. The
* pair's current stays out of the sink degeneration.
xrfoldp  foldp      vss        vss        sky130_fd_pr__res_high_po w=2 l=33.89
xrfoldn  foldn      vss        vss        sky130_fd_pr__res_high_po w=2 l=33.89

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
* One unit each
xbiasp   shiftp     vbp        vdd        vdd        sky130_fd_pr__pfet_01v8 w=4     l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasn   shiftn     vbp        vdd        vdd        sky130_fd_pr__pfet_01v8 w=4     l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
* A sink Vgs over the fold level. 40 um, so that it runs below the sink's
* density and the off-side sink falls to a few uA.
xshiftp  shiftp     shiftp     foldp      vss        sky130_fd_pr__nfet_01v8 w=40    l=0.5   nf=10  ad=5.8 as=6.96 pd=42.9 ps=51.48
xshiftn  shiftn     shiftn     foldn      vss        sky130_fd_pr__nfet_01v8 w=40    l=0.5   nf=10  ad=5.8 as=6.96 pd=42.9 ps=51.48

* ------------------------------------------------------------------------------
* Sink gate filter
* ------------------------------------------------------------------------------
* Differential pole near 175 kHz at tt, three times the loop crossover, keeps
* the pair, bleed, fold, level shift and integrator noise out of the 1 to
* 200 MHz band, and holds the sink gates against Cgd. 2.1 pF in four plates of
* 16 um.
xrgatep  shiftp     gatep      vss        sky130_fd_pr__res_high_po w=0.35 l=200
xrgaten  shiftn     gaten      vss        sky130_fd_pr__res_high_po w=0.35 l=200
xcgate1  gatep      gaten                 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgate2  gatep      gaten                 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgate3  gatep      gaten                 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgate4  gatep      gaten                 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* With pd high the level shift has no current, and the filter charge alone
* would still hold the gates at 0.1 to 0.26 V 200 us later. These take every
* sink's gate to vss.
xoffp    gatep      pd         vss        vss        sky130_fd_pr__nfet_01v8 w=0.42  l=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn    gaten      pd         vss        vss        sky130_fd_pr__nfet_01v8 w=0.42  l=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input sinks
* ------------------------------------------------------------------------------
* 28 um as in the first cell, since a wider sink loads the inputs and costs
* main-loop margin. Vdsat 86 mV at tt and 80 mV at ss_cold with the step.
xsp      inp        gatep      sinkp      vss        sky130_fd_pr__nfet_01v8 w=28    l=0.5   nf=7   ad=4.64 as=4.64 pd=34.32 ps=34.32
xsn      inn        gaten      sinkn      vss        sky130_fd_pr__nfet_01v8 w=28    l=0.5   nf=7   ad=4.64 as=4.64 pd=34.32 ps=34.32
* 3.8 kohm carries the sink current alone, 0.17 V at tt. The 50 uA step at
* ss_cold with the mismatch offsets, which one sink takes with its input at
* 0.34 V, bounds it.
xrsp     sinkp      vss        vss        sky130_fd_pr__res_high_po w=2 l=22.18
xrsn     sinkn      vss        vss        sky130_fd_pr__res_high_po w=2 l=22.18

* ------------------------------------------------------------------------------
* Low-gain sinks
* ------------------------------------------------------------------------------
* The switch sits in the drain, not under the degeneration. Switched at the
* foot, the off unit's source floats up to its drain under the held gate, and
* the whole channel with its resistor stays on the input, 22 to 95 fF over
* the corners against 4 to 5 fF here.
* 8 um, 13 mV at ss_cold with the 125 uA step
xswp     inp        lg         drainxp    vss        sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=2   ad=1.16 as=2.32 pd=8.58 ps=17.16
xswn     inn        lg         drainxn    vss        sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=2   ad=1.16 as=2.32 pd=8.58 ps=17.16
* 11 fingers of the sink's 4 um with 11/7 of its conductance, so the low-gain
* capacity is 2.57 times the normal one at the same density and headroom
xsxp     drainxp    gatep      sinkxp     vss        sky130_fd_pr__nfet_01v8 w=44    l=0.5   nf=11  ad=6.96 as=6.96 pd=51.48 ps=51.48
xsxn     drainxn    gaten      sinkxn     vss        sky130_fd_pr__nfet_01v8 w=44    l=0.5   nf=11  ad=6.96 as=6.96 pd=51.48 ps=51.48
* 2.4 kohm, the sink's resistor widened by 11/7
xrsxp    sinkxp     vss        vss        sky130_fd_pr__res_high_po w=3.14 l=22.18
xrsxn    sinkxn     vss        vss        sky130_fd_pr__res_high_po w=3.14 l=22.18

* ------------------------------------------------------------------------------
* Mode pin
* ------------------------------------------------------------------------------
* Weak pull-down of lg, 1.8 uA at tt and 3.5 uA at ff_cold when driven high.
* A 0.42 by 20 um nfet has no operating point at the ss corners in ngspice,
* so the stack is two of 16 um.
xlgpull1 lg         vdd        lgstack    vss        sky130_fd_pr__nfet_01v8 w=0.42  l=16           ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlgpull2 lgstack    vdd        vss        vss        sky130_fd_pr__nfet_01v8 w=0.42  l=16           ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gumtia_alcgm
