* ==============================================================================
* gumtia_alcgm.sp  Ambient-light transconductor folded into the input sinks
* ==============================================================================
.subckt gumtia_alcgm vdd vss vint vref inp inn vbp vbn

* ------------------------------------------------------------------------------
* Gate filters
* ------------------------------------------------------------------------------
* Differential pole near 190 kHz, five times the loop crossover, keeps the
* integrator and vref noise out of the 1 to 200 MHz band
xrfa    vint       gatea      vss        sky130_fd_pr__res_high_po w=0.35 l=200
xrfb    vref       gateb      vss        sky130_fd_pr__res_high_po w=0.35 l=200
xcf     gatea      gateb                 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Degenerated PMOS pair
* ------------------------------------------------------------------------------
* 18 units, 180 uA, so that 105 uA at ss_cold still covers the 50 uA step
xtail   tail       vbp        vdd        vdd        sky130_fd_pr__pfet_01v8 w=36    l=0.5   nf=18  ad=5.22 as=5.8 pd=41.22 ps=45.8
* 293 ohm each, 2.64 kohm per finger as in the replica
xra     tail       sourcea    vss        sky130_fd_pr__res_high_po w=2 l=0.57
xrb     tail       sourceb    vss        sky130_fd_pr__res_high_po w=2 l=0.57
* Bulk at the tail in its own nwell, for headroom under vref
xpa     sinkp      gatea      sourcea    tail       sky130_fd_pr__pfet_01v8 w=72    l=0.15  nf=9   ad=11.6 as=11.6 pd=82.9 ps=82.9
xpb     sinkn      gateb      sourceb    tail       sky130_fd_pr__pfet_01v8 w=72    l=0.15  nf=9   ad=11.6 as=11.6 pd=82.9 ps=82.9

* ------------------------------------------------------------------------------
* Input sinks
* ------------------------------------------------------------------------------
xsp     inp        vsink      sinkp      vss        sky130_fd_pr__nfet_01v8 w=28    l=0.5   nf=7   ad=4.64 as=4.64 pd=34.32 ps=34.32
xsn     inn        vsink      sinkn      vss        sky130_fd_pr__nfet_01v8 w=28    l=0.5   nf=7   ad=4.64 as=4.64 pd=34.32 ps=34.32
* 1.5 kohm, 0.19 V at balance with 125 uA, so the sinks stay saturated with inp at 0.35 V
xrsp    sinkp      vss        vss        sky130_fd_pr__res_high_po w=2 l=8.02
xrsn    sinkn      vss        vss        sky130_fd_pr__res_high_po w=2 l=8.02

* ------------------------------------------------------------------------------
* Sink bias
* ------------------------------------------------------------------------------
* One pair finger and two sink fingers at 10 uA each copy one half of the
* cell. The shared resistor is 6.25 times xrsp, so each sink stands at 35 uA.
xrt     biastail   vbp        vdd        vdd        sky130_fd_pr__pfet_01v8 w=2     l=0.5          ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh     biastail   biassource vss        sky130_fd_pr__res_high_po w=2 l=15.2
xrp     biassink   vref       biassource biastail   sky130_fd_pr__pfet_01v8 w=8     l=0.15         ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd     vsink      vbp        vdd        vdd        sky130_fd_pr__pfet_01v8 w=2     l=0.5          ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr     vsink      vsink      biassink   vss        sky130_fd_pr__nfet_01v8 w=8     l=0.5   nf=2   ad=1.16 as=2.32 pd=8.58 ps=17.16
xrr     biassink   vss        vss        sky130_fd_pr__res_high_po w=2 l=56.6
* The bypass holds the sink gates still. Without it the replica lets Cgd act
* through the sink gain, and inp sees about 40 fF instead of 15 fF.
xcs     vsink      vss                   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gumtia_alcgm
