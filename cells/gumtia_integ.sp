* ==============================================================================
* gumtia_integ.sp  Differential integrator of the ambient-light loop
* ==============================================================================
.subckt gumtia_integ vdd vss outp outn vint vref vbn vbp pd
xsidep  outp     sump     vref     vss      gumtia_integ_side
xsiden  outn     sumn     vint     vss      gumtia_integ_side
xamp    vdd      vss      sump     sumn     vint     vbn      vbp      gumtia_integ_amp
xhold   vdd      vss      sump     sumn     vint     vref     vbp      pd       gumtia_integ_hold
.ends gumtia_integ

* ------------------------------------------------------------------------------
* Resistor and capacitor of one side
* ------------------------------------------------------------------------------
* 250 kohm and 4.2 pF in four plates of 22.5 um, RC = 1.05 us. Both sinks act
* on the differential output, so the loop gain is 2 Zt Gm / (s R C), crossing
* over near 50 kHz at tt.
.subckt gumtia_integ_side input summing plate vss
xr      input    summing  vss      sky130_fd_pr__res_high_po w=0.35 l=250
xc1     summing  plate             sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xc2     summing  plate             sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xc3     summing  plate             sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xc4     summing  plate             sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends gumtia_integ_side

* ------------------------------------------------------------------------------
* Miller two-stage amplifier
* ------------------------------------------------------------------------------
* vbn is not used. The port keeps the cell on the common bias bus.
.subckt gumtia_integ_amp vdd vss inp inn out vbn vbp

* Input pair
* 2 units, 20 uA
xtail   tail     vbp      vdd      vdd      sky130_fd_pr__pfet_01v8 w=8     l=0.5   nf=4   ad=1.16 as=1.74 pd=9.16 ps=13.74
* 86 um2 each, 3.3 mV offset at 3 sigma. L=0.18 doubles the first-stage
* gain over L=0.15 and still leaves the tail 0.25 V at ss_cold with 0.55 V in.
xpa     first    inp      tail     tail     sky130_fd_pr__pfet_01v8 w=480   l=0.18  nf=24  ad=69.6 as=75.4 pd=487 ps=527.5
xpb     mirror   inn      tail     tail     sky130_fd_pr__pfet_01v8 w=480   l=0.18  nf=24  ad=69.6 as=75.4 pd=487 ps=527.5
* Long mirror load for first-stage gain and a small share of the offset
xna     first    mirror   vss      vss      sky130_fd_pr__nfet_01v8 w=16    l=4     nf=2   ad=2.32 as=4.64 pd=16.58 ps=33.16
xnb     mirror   mirror   vss      vss      sky130_fd_pr__nfet_01v8 w=16    l=4     nf=2   ad=2.32 as=4.64 pd=16.58 ps=33.16

* Output stage
* Mirror density at 40 uA, so the first stage rests balanced
xcs     out      first    vss      vss      sky130_fd_pr__nfet_01v8 w=64    l=4     nf=8   ad=9.28 as=11.6 pd=66.32 ps=82.9
* 4 units, 40 uA
xload   out      vbp      vdd      vdd      sky130_fd_pr__pfet_01v8 w=16     l=0.5   nf=8   ad=2.32 as=2.9 pd=18.32 ps=22.9

* Compensation
* 3.3 kohm and 2.4 pF in four plates of 17 um
xrz     first    zero     vss      sky130_fd_pr__res_high_po w=1 l=9
xcc1    zero     out               sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc2    zero     out               sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc3    zero     out               sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc4    zero     out               sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends gumtia_integ_amp

* ------------------------------------------------------------------------------
* Hold at start-up and in power-down
* ------------------------------------------------------------------------------
* While hold is high both capacitors are shorted and the amplifier follows
* vref, so the ambient-light loop starts at its resting point. A 0 V supply
* ramp or pd starts the timer at vss, and hold falls once the bias current
* has charged it past the inverter threshold.
.subckt gumtia_integ_hold vdd vss sump sumn vint vref vbp pd

* Timer
* Long vbp copy, about 0.3 uA at tt. hold falls 0.5 us after the bias comes up
* at tt and 0.4 to 0.7 us at the corners. A longer hold lets the mismatch
* offset build up at the outputs before the loop may act. With 0.53 pF the
* slowest of ten samples at ss_cold started in 6.0 us, against 1.9 us here.
xcharge  timer    vbp      vdd      vdd      sky130_fd_pr__pfet_01v8 w=1     l=4            ad=0.29 as=0.29 pd=2.58 ps=2.58
* Empties the timer within a few ns of pd
xclear   timer    pd       vss      vss      sky130_fd_pr__nfet_01v8 w=0.42  l=0.5          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.25 pF
xctimer  timer    vss               sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Inverter pair
* Long devices keep the crowbar current small while the timer crosses over
xholdp   hold     timer    vdd      vdd      sky130_fd_pr__pfet_01v8 w=0.84  l=1            ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdn   hold     timer    vss      vss      sky130_fd_pr__nfet_01v8 w=0.42  l=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfreep   free     hold     vdd      vdd      sky130_fd_pr__pfet_01v8 w=0.84  l=0.5          ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfreen   free     hold     vss      vss      sky130_fd_pr__nfet_01v8 w=0.42  l=0.5          ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reset switches
* Smallest gates. The channel charge they release moves the 4.2 pF plates by
* under 0.1 mV.
xpresetn sump     hold     vref     vss      sky130_fd_pr__nfet_01v8 w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresetp sump     free     vref     vdd      sky130_fd_pr__pfet_01v8 w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollown sumn     hold     vint     vss      sky130_fd_pr__nfet_01v8 w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollowp sumn     free     vint     vdd      sky130_fd_pr__pfet_01v8 w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gumtia_integ_hold
