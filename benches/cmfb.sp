* GUMTIA common-mode loop phase margins
* ==============================================================================
* cmfb.sp  o1 and input common-mode loops, each opened at its amplifier
* ==============================================================================
.include ../cells/gumtia.sp

* ------------------------------------------------------------------------------
* Receiver with both common-mode amplifiers brought out
* ------------------------------------------------------------------------------
* The wiring of gumtia_open, with the first stage and the fT doubler taken as
* their parts so that each common-mode amplifier output is a port.
.subckt gumtia_cm_open inp inn outp outn vdd vss vsink vsink_amp vtail vtail_amp
xbias   vdd vss vbp vbn vbc vcm1 vicm vref                         gumtia_bias
xamp1   vdd vss inp inn o1p o1n o1cm vbp vbc vsink                 gumtia_stage1_amp
xcmfb1  vdd vss o1cm vcm1 vbn vsink_amp                            gumtia_stage1_cmfb
xcore2  vdd vss o1p o1n o1cm o2p o2n vtail                         gumtia_ftd_core
xicm2   vdd vss fbcm vicm vtail_amp                                gumtia_ftd_icm
xfbbuf  vdd vss o2p o2n fbp fbn fbcm vbn                           gumtia_fbbuf
xfbnet  inp inn fbp fbn vss                                        gumtia_fbnet
xoutbuf vdd vss o2p o2n outp outn vbn                              gumtia_outbuf
xinteg  vdd vss outp outn vint vref vbn vbp                        gumtia_integ
xalcgm  vdd vss vint vref inp inn vbp vbn                          gumtia_alcgm
xwires  vss inp inn o1p o1n o1cm o2p o2n fbp fbn fbcm outp outn vint
+       vbp vbn vbc vcm1 vicm vref                                 gumtia_wires
.ends gumtia_cm_open

vdd     vdd   0     {vdd}
xdut    inp inn outp outn vdd 0 vsink vsink_amp vtail vtail_amp     gumtia_cm_open
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

* Middlebrook probes, the amplifier on the amp side and the devices it drives
* on the other; no DC across them
vprobe1 vsink vsink_amp dc 0 ac 0
iprobe1 0     vsink     dc 0 ac 0
vprobe2 vtail vtail_amp dc 0 ac 0
iprobe2 0     vtail     dc 0 ac 0

.control
set num_threads=1
save vsink vsink_amp vtail vtail_amp vprobe1#branch vprobe2#branch
* ------------------------------------------------------------------------------
* o1 common-mode loop
* ------------------------------------------------------------------------------
alter vprobe1 acmag = 1
ac dec 40 1k 10g
let tv = -v(vsink_amp) / v(vsink)
alter vprobe1 acmag = 0
alter iprobe1 acmag = 1
ac dec 40 1k 10g
let iab = -i(vprobe1)
let ti = -iab / (iab + 1)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac o1_t0_db find loop_db at=10k
meas ac o1_crossover_hz when loop_db=0 fall=1
meas ac o1_phase_deg find loop_deg at=o1_crossover_hz
let o1_pm_deg = 180 + o1_phase_deg
print o1_pm_deg
alter iprobe1 acmag = 0

* ------------------------------------------------------------------------------
* Input common-mode loop
* ------------------------------------------------------------------------------
alter vprobe2 acmag = 1
ac dec 40 1k 10g
let tv = -v(vtail_amp) / v(vtail)
alter vprobe2 acmag = 0
alter iprobe2 acmag = 1
ac dec 40 1k 10g
let iab = -i(vprobe2)
let ti = -iab / (iab + 1)
let tv = ac3.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac icm_t0_db find loop_db at=10k
meas ac icm_crossover_hz when loop_db=0 fall=1
meas ac icm_phase_deg find loop_deg at=icm_crossover_hz
let icm_pm_deg = 180 + icm_phase_deg
print icm_pm_deg
.endc
.end
