* GUMTIA link through a gain toggle
* ==============================================================================
* togglelink.sp  lg edge under PRBS7 and ambient, 127 bits 20 us later
* ==============================================================================
.include ../cells/gumtia.sp
.include stimulus/prbs7.sp
.param start_lg = 0

* ------------------------------------------------------------------------------
* Receiver, host pin and photodiode
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Gain from start_lg, toggled at 1.3 us, in the middle of the first pattern
vlg     lg    0     pwl(0 {start_lg * vdd} 1.3u {start_lg * vdd} 1.301u {(1 - start_lg) * vdd})
xdut    inp inn outp outn vdd 0 0 lg                               gumtia
* 30 uA of ambient on inp, so that with both patterns' means it carries 50 uA
vcathode cathode 0  {vdd}
iamb    cathode inp dc 30u
dphotop inp   cathode photodiode
dphoton inn   cathode photodiode
.model photodiode d is=1e-14 n=1
* A pattern across the edge that holds its last bit after it, and the
* decided pattern from 20 us after the edge
xfirst  inp inn                photodiode_prbs7 delay=1u amplitude=10u bias=10u
xsecond inp inn                photocurrent_prbs7 delay=21.3u amplitude=10u bias=10u
* From 21.3 us the corners of this pulse hold every step to 25 ps
vgrid   grid  0     pulse(0 1 21.3u 25p 25p 25p 100p)
rgrid   grid  0     1k
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save outp outn xdut.vint
tran 10p 21.96u 0 200n
let vod = v(outp) - v(outn)
meas tran vod_settled find vod at=21.2u
meas tran vint_v find v(xdut.vint) at=21.2u
wrdata togglelink.txt vod
set wr_vecnames
wrdata togglelink_vint.txt vod v(xdut.vint)
.endc
.end
