* ==============================================================================
* gumtia.sp  GUMTIA receiver top level
* ==============================================================================
.include gumtia_bias.sp
.include gumtia_stage1.sp
.include gumtia_ftd.sp
.include gumtia_fbbuf.sp
.include gumtia_fbnet.sp
.include gumtia_outbuf.sp
.include gumtia_integ.sp
.include gumtia_alcgm.sp
.include gumtia_wires.sp

.subckt gumtia inp inn outp outn vdd vss pd lg
xopen   inp inn outp outn vdd vss o2p o2n o2p o2n vint vint o1cm o1cm fbcm fbcm
+       pd lg clamp clamp                                          gumtia_open
.ends gumtia

* ------------------------------------------------------------------------------
* Receiver with its loop break points
* ------------------------------------------------------------------------------
* The main loop opens between the fT doubler and the feedback followers, the
* ALC loop between the integrator and the transconductor, the o1 common-mode
* loop at the sense input of its amplifier, the input common-mode loop at
* the fb averager and the floor clamp loop at the clamp gate. Each break sits
* on ports of the cells, so that the benches open the drawn cells' loops too.
* gumtia joins all five.
.subckt gumtia_open inp inn outp outn vdd vss o2p o2n o2p_fb o2n_fb vint vint_alc
+ o1cm o1sense fbcm fbcm_icm pd lg clampout clampgate
xbias   vdd vss vbp vbn vbc vcm1 vicm vref pd clampout clampgate   gumtia_bias
xstage1 vdd vss inp inn o1p o1n o1cm o1sense vbp vbn vbc vcm1      gumtia_stage1
xftd    vdd vss o1p o1n o1cm o2p o2n fbcm_icm vicm pd              gumtia_ftd
xfbbuf  vdd vss o2p_fb o2n_fb fbp fbn fbcm vbn pd                  gumtia_fbbuf
xfbnet  inp inn fbp fbn vss lg                                     gumtia_fbnet
xoutbuf vdd vss o2p o2n outp outn vbn pd                           gumtia_outbuf
xinteg  vdd vss outp outn vint vref vbn vbp pd                     gumtia_integ
xalcgm  vdd vss vint_alc vref inp inn vbp vbn lg pd                gumtia_alcgm
xwires  vss inp inn o1p o1n o1cm o2p o2n fbp fbn fbcm outp outn vint
+       vbp vbn vbc vcm1 vicm vref                                 gumtia_wires
.ends gumtia_open
