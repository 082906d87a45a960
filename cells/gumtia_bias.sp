* ==============================================================================
* gumtia_bias.sp  Constant-gm bias, start-up and reference levels
* ==============================================================================
.subckt gumtia_bias vdd vss vbp vbn vbc vcm1 vicm vref

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* unit PMOS reference, 10 uA
xpdiode       vbp          vbp     vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
* unit PMOS, 1:1 copy into the NMOS reference
xpmirror      vbn          vbp     vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
* unit NMOS reference, 10 uA
xndiode       vbn          vbn     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
* four units make K = 4, so gm(xndiode) = 1/R in square law
xnwide1       vbp          vbn     degeneration vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xnwide2       vbp          vbn     degeneration vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xnwide3       vbp          vbn     degeneration vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xnwide4       vbp          vbn     degeneration vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
* 9.2 kohm, length sets 10 uA in a unit NMOS at Vds = 0.9 V, typical corner
xrcore        degeneration vss     vss               sky130_fd_pr__res_high_po   w=1.41 l=38.66

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Two minimum-width 20 um pull-ups in series hold the idle current of the
* start-up at 0.15 to 0.5 uA while still lifting start from 1.1 V of supply.
xpull1        stack        vss     vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20          ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpull2        start        vss     stack        vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20          ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* unit NMOS, outpulls the pull-ups once a unit current flows
xdetect       start        vbn     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
* injectors, tens of uA while start is high, off with start at vss
xinjectn      vdd          start   vbn          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xinjectp      vbp          start   vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------
* The fold replica sits at vbn minus the Vgs of a low-threshold follower. Both
* are gate-source drops at the bias current, so the 0.27 V difference holds
* within 60 mV over corners where a resistor drop would double.
* unit PMOS, 10 uA into the cascode replica
xcascodefeed  vbc          vbp     vdd          vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
* 9 uA/um, the density of the W=10 cascode at 90 uA
xcascode      vbc          vbc     fold         vss  sky130_fd_pr__nfet_01v8     w=1.11 l=0.5         ad=0.3219 as=0.3219 pd=2.8    ps=2.8
* width sets the fold level, 0.27 V typical, long channel flattens it
xfollower     vdd          vbn     fold         vss  sky130_fd_pr__nfet_01v8_lvt w=17   l=4     nf=4  ad=2.465  as=3.6975 pd=18.16  ps=27.24
* two units, the follower takes the 10 uA beyond the replica current
xfoldsink1    fold         vbn     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xfoldsink2    fold         vbn     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Common-mode references
* ------------------------------------------------------------------------------
* 43 kohm, 0.45 V at one unit current
xrcommon      vdd          vcm1    vss               sky130_fd_pr__res_high_po   w=1.41 l=186.2
* unit NMOS
xcommonsink   vcm1         vbn     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
* input-pair replica, one finger at 20 uA
xreplica      replica      replica vdd          vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
* 12.9 kohm, 0.25 V margin at 20 uA
xrinput       replica      vicm    vss               sky130_fd_pr__res_high_po   w=1.41 l=55.2
* 7.7 kohm, 0.15 V below vicm at 20 uA
xrreference   vicm         vref    vss               sky130_fd_pr__res_high_po   w=1.41 l=32.7
* two units, 20 uA through the chain
xchainsink1   vref         vbn     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xchainsink2   vref         vbn     vss          vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Bypass capacitors
* ------------------------------------------------------------------------------
* vcm1 and vicm hang from vdd and drive gates only, so they are bypassed to vdd
* and follow supply ripple as the loads and the input pair do.
xccommon      vcm1         vdd                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcinput       vicm         vdd                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
* Bypass vref to vss. At power-up the replica then charges it through the
* chain, where a cap to vdd would start it at vdd and leave the 20 uA chain
* sink to slew it down, which doubles its settling time.
* 21.6 pF with the 24 kohm chain puts the vref noise pole near 310 kHz
xcreference1  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference2  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference3  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference4  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference5  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference6  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference7  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference8  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference9  vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference10 vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference11 vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xcreference12 vref         vss                       sky130_fd_pr__cap_mim_m3_1  w=30   l=30

.ends gumtia_bias
