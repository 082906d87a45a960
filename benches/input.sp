* GUMTIA input level and capacitance
* ==============================================================================
* input.sp  Level and capacitance of each input, photodiode excluded
* ==============================================================================
.include ../cells/gumtia_stage1.sp
.include ../cells/gumtia_bias.sp
.include ../cells/gumtia_ftd.sp
.include ../cells/gumtia_fbnet.sp
.include ../cells/gumtia_alcgm.sp
.include ../cells/gumtia_wires.sp

* ------------------------------------------------------------------------------
* Supply, bias and the cells on the inputs
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Mode pins: gain from lg (0 normal, 1 low with the switched branches and sinks)
.param lg = 0
vlg     lg    0     {lg * vdd}
xbias   vdd   0     vbp   vbn   vbc   vcm1  vicm  vref  0     clamp clamp gumtia_bias
xstage1 vdd   0     inp   inn   o1p   o1n   o1cm  o1cm  vbp   vbn   vbc   vcm1
+                                                                  gumtia_stage1
xftd    vdd   0     o1p   o1n   o1cm  o2p   o2n   fbcm  vicm  0    gumtia_ftd
rfbcm   fbcm  vicm  10k
xalcgm  vdd   0     vref  vref  inp   inn   vbp   vbn   lg    0    gumtia_alcgm
* The followers hold fb still against the inputs' swing
xfbnet  inp   inn   fbp   fbn   0     lg                           gumtia_fbnet
efb     fbdc  0     vicm  0     1
vfbp    fbdc  fbp   0
vfbn    fbdc  fbn   0
xwires  0     inp   inn   o1p   o1n   o1cm  o2p   o2n   fbp   fbn   fbcm
+       0     0     0     vbp   vbn   vbc   vcm1  vicm  vref       gumtia_wires

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
* Complementary current, one ampere into inp and out of inn
iphoto  inn   inp   dc 0 ac 1

.control
set num_threads=1
save inp inn
* Input level, the sinks' current through R_F below the held fb
op
let input_level_v = (v(inp) + v(inn)) / 2
print input_level_v
ac dec 20 1meg 1g
* Each input sees R_F and its capacitance to ac ground, the other input in
* antiphase; C_F to the held fb node is part of the figure
let side = 2 / (v(inp) - v(inn))
let side_c = imag(side) / (2 * pi * frequency)
meas ac cin_total find side_c at=100meg
let cin_ff = cin_total * 1e15
print cin_ff
.endc
.end
