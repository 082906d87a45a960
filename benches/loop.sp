* GUMTIA main loop gain and phase margin
* ==============================================================================
* loop.sp  Main shunt-shunt loop broken at the feedback followers
* ==============================================================================
.include ../cells/gumtia.sp

* ------------------------------------------------------------------------------
* Receiver opened at the follower gates
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 o2p o2n o2p_fb o2n_fb vint vint o1cm o1cm fbcm fbcm
+       0 lg clamp clamp                                         gumtia_open
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

* Extra wiring on the routes between cells, zero unless swept with --at
.param wire_in = 0 wire_o1 = 0 wire_o2 = 0 wire_fb = 0
cwinp   inp    0    {wire_in}
cwinn   inn    0    {wire_in}
cwo1p   xdut.o1p 0  {wire_o1}
cwo1n   xdut.o1n 0  {wire_o1}
cwo2p   o2p    0    {wire_o2}
cwo2n   o2n    0    {wire_o2}
cwfbp   xdut.fbp 0  {wire_fb}
cwfbn   xdut.fbn 0  {wire_fb}

* Middlebrook double injection, antiphase on the two halves so that only the
* differential loop is driven; the probes carry no DC, so the loop stays closed
vprobep o2p_fb o2p  dc 0 ac 0
vproben o2n_fb o2n  dc 0 ac 0
iprobep 0     o2p_fb dc 0 ac 0
iproben 0     o2n_fb dc 0 ac 0

.control
set num_threads=1
save o2p o2n o2p_fb o2n_fb vprobep#branch vproben#branch
* Voltage injection
alter vprobep acmag = 0.5
alter vproben acmag = -0.5
ac dec 40 100k 20g
let tv = -(v(o2p) - v(o2n)) / (v(o2p_fb) - v(o2n_fb))
* Current injection
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = -0.5
ac dec 40 100k 20g
let iab = -(i(vprobep) - i(vproben))
let ti = -iab / (iab + 1)
setplot ac2
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac t0_db find loop_db at=1meg
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover_hz
let pm_deg = 180 + phase_deg
let crossover_mhz = crossover_hz / 1e6
print pm_deg crossover_mhz
wrdata loop.txt loop
.endc
.end
