* GUMTIA noise-free eye at 400 Mb/s
* ==============================================================================
* eye.sp  Two PRBS7 pattern periods through the whole receiver
* ==============================================================================
.include ../cells/gumtia.sp
.include stimulus/prbs7.sp

vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 0 lg                               gumtia
* Pattern from 20 ns, both inputs at their 10 uA mean before it
* 10 uA about a 10 uA mean, 20 uA pp per input, unless a row sets more
.param amplitude = 10u
xphoto  inp inn                photodiode_prbs7 delay=20n amplitude={amplitude} bias={amplitude}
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
