* ==============================================================================
* gumtia_stage1.sp  Folded-cascode PMOS-input first stage with o1 CMFB
* ==============================================================================
.subckt gumtia_stage1 vdd vss inp inn o1p o1n o1cm o1sense vbp vbn vbc vcm1
xamp    vdd vss inp inn o1p o1n o1cm vbp vbc vsink               gumtia_stage1_amp
xcmfb   vdd vss o1sense vcm1 vbn vsink                          gumtia_stage1_cmfb
.ends gumtia_stage1

.subckt gumtia_stage1_amp vdd vss inp inn o1p o1n o1cm vbp vbc vsink

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* 100 units of the 2.5 uA/um PMOS unit, 0.76 mA at tt. The low density keeps
* Vdsat at 0.12 V at ss_cold, 0.11 V under the 0.24 V that the vicm margin leaves
xtail   tail  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=400   l=0.5   nf=40  ad=58 as=60.9 pd=411.6 ps=432.18
* 5 uA/um as the vicm replica, 0.38 mA each at gm/ID 10.7, gm 4.1 mS
xpa     folda inp   tail  vdd  sky130_fd_pr__pfet_01v8 w=80    l=0.15  nf=8   ad=11.6 as=14.5 pd=82.32 ps=102.9
xpb     foldb inn   tail  vdd  sky130_fd_pr__pfet_01v8 w=80    l=0.15  nf=8   ad=11.6 as=14.5 pd=82.32 ps=102.9

* ------------------------------------------------------------------------------
* Fold sinks, cascodes and loads
* ------------------------------------------------------------------------------
* 0.47 mA each at gm/ID 5.2, long for low noise and flicker. The whole
* sink current is under CMFB, so o1 cannot collapse when the pair is off.
xsa     folda vsink vss   vss  sky130_fd_pr__nfet_01v8 w=30    l=1     nf=4   ad=4.35 as=6.525 pd=31.16 ps=46.74
xsb     foldb vsink vss   vss  sky130_fd_pr__nfet_01v8 w=30    l=1     nf=4   ad=4.35 as=6.525 pd=31.16 ps=46.74
* 92 uA at gm/ID 18, lvt lifts the fold node to 0.44 V for the long sinks
xca     o1n   vbc   folda vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2   ad=1.74 as=3.48 pd=12.58 ps=25.16
xcb     o1p   vbc   foldb vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2   ad=1.74 as=3.48 pd=12.58 ps=25.16
* 4.9 kohm, 0.45 V drop at 92 uA, A1 = gm1 R1 about 18 with the averager
xra     vdd   o1n   vss   sky130_fd_pr__res_high_po w=1 l=14
xrb     vdd   o1p   vss   sky130_fd_pr__res_high_po w=1 l=14
* 0.94 pF across o1 sets the dominant pole, split in two for balance. Each
* half has 234 ohm in series, a zero near 1.4 GHz whose lead at the crossover
* pays for the small C_F. The resistor sits on the top plate, so that the
* bottom plate's stray capacitance stays on o1.
xrz1    o1p   za    vss   sky130_fd_pr__res_high_po w=2.85 l=0.8
xco1    za    o1n   sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xrz2    o1n   zb    vss   sky130_fd_pr__res_high_po w=2.85 l=0.8
xco2    zb    o1p   sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3

* ------------------------------------------------------------------------------
* o1 averager
* ------------------------------------------------------------------------------
* 57 kohm, 8 % of the o1 load, five series units of 17 um each side so that
* the drawn averager folds beside the loads
xma1    o1p   ma1   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xma2    ma1   ma2   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xma3    ma2   ma3   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xma4    ma3   ma4   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xma5    ma4   o1cm  vss   sky130_fd_pr__res_high_po w=0.5 l=17
xmb1    o1n   mb1   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xmb2    mb1   mb2   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xmb3    mb2   mb3   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xmb4    mb3   mb4   vss   sky130_fd_pr__res_high_po w=0.5 l=17
xmb5    mb4   o1cm  vss   sky130_fd_pr__res_high_po w=0.5 l=17
* 4 pF with 29 kohm gives the CM loop its dominant pole near 1.4 MHz, four
* plates of 22.5 um
xccm1   vdd   o1cm  sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xccm2   vdd   o1cm  sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xccm3   vdd   o1cm  sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xccm4   vdd   o1cm  sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends gumtia_stage1_amp

* ------------------------------------------------------------------------------
* o1 common-mode amplifier
* ------------------------------------------------------------------------------
.subckt gumtia_stage1_cmfb vdd vss o1cm vcm1 vbn vsink
* lvt pair for headroom at 1.62 V, 23 uA each near gm/ID 18 for loop gain
xea     cmfa  o1cm  cmtail vss sky130_fd_pr__nfet_01v8_lvt w=12    l=0.5   nf=2   ad=1.74 as=3.48 pd=12.58 ps=25.16
xeb     cmfb  vcm1  cmtail vss sky130_fd_pr__nfet_01v8_lvt w=12    l=0.5   nf=2   ad=1.74 as=3.48 pd=12.58 ps=25.16
* 4 units, 40 uA
xet     cmtail vbn  vss   vss  sky130_fd_pr__nfet_01v8 w=4     l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt loads drop 0.25 V less than pfet_01v8 at ss_cold, so the pair keeps
* 0.3 V over Vdsat there
xla     cmfa  cmfa  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=14    l=0.35  nf=2   ad=2.03 as=4.06 pd=14.58 ps=29.16
xlb     cmfb  cmfb  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=14    l=0.35  nf=2   ad=2.03 as=4.06 pd=14.58 ps=29.16
xlc     vsink cmfa  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=14    l=0.35  nf=2   ad=2.03 as=4.06 pd=14.58 ps=29.16
* 27 uA, 1:17 onto each sink
xnd     vsink vsink vss   vss  sky130_fd_pr__nfet_01v8 w=1.8   l=1            ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends gumtia_stage1_cmfb
