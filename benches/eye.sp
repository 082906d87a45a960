* GUMTIA noise-free eye at 400 Mb/s
* ==============================================================================
* eye.sp  Two PRBS7 pattern periods through the whole receiver
* ==============================================================================
.include ../cells/gumtia.sp
.include stimulus/prbs7.sp

vdd     vdd   0     {vdd}
xdut    inp inn outp outn vdd 0                                    gumtia
* Pattern from 20 ns, both inputs at their 10 uA mean before it
xphoto  inp inn                photodiode_prbs7 delay=20n amplitude=10u bias=10u
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save outp outn
tran 5p 660n 0 10p
let vod = v(outp) - v(outn)
wrdata eye.txt vod
meas tran vod_pp pp vod from=100n to=660n
.endc
.end
