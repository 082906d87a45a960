* Noise budget test receiver with the noise bench's source
* ==============================================================================
* noisebudget_bench.sp  Antiphase input source and loads, as benches/noise.sp
* ==============================================================================
.include noisebudget_top.sp

vdd     vdd   0     {vdd}
xdut    inp inn outp outn vdd 0 0 0                                gumtia
iphoto  inn   inp   dc 0 ac 1
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
noise v(outp,outn) iphoto dec 50 1meg 200meg
.endc
.end
