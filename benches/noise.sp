* GUMTIA input-referred noise current
* ==============================================================================
* noise.sp  Input-referred noise, 1 to 200 MHz, ALC active
* ==============================================================================
.include ../cells/gumtia.sp

vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 0 lg                               gumtia
* The reference source drives the inputs in antiphase, as the photodiode does
iphoto  inn   inp   dc 0 ac 1
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
* The default sparse solver, since KLU breaks .noise
noise v(outp,outn) iphoto dec 50 1meg 200meg
setplot noise1
wrdata inoise.txt inoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
print in_rms_na out_rms_uv
* Output noise density past the loop's band, for the model's fit only
noise v(outp,outn) iphoto dec 20 1meg 10g
setplot noise3
wrdata onoise.txt onoise_spectrum
.endc
.end
