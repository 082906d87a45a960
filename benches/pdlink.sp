* GUMTIA link through a power-down in the middle of a pattern
* ==============================================================================
* pdlink.sp  pd during PRBS7 under ambient light, 127 bits after release
* ==============================================================================
.include ../cells/gumtia.sp
.include stimulus/prbs7.sp

* ------------------------------------------------------------------------------
* Receiver, host pin and photodiode
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Power-down from 1.3 us to 3.3 us, in the middle of the first pattern
vpd     pd    0     pwl(0 0 1.3u 0 1.301u {vdd} 3.3u {vdd} 3.301u 0)
xdut    inp inn outp outn vdd 0 pd 0                               gumtia
* 20 uA of ambient on inp throughout, from the photodiode's cathode supply
vcathode cathode 0  {vdd}
iamb    cathode inp dc 20u
dphotop inp   cathode photodiode
dphoton inn   cathode photodiode
.model photodiode d is=1e-14 n=1
* A pattern runs into power-down and holds its last bit through it, a DC
* difference of 20 uA that the ambient loop takes after release. The
* decided pattern starts 20 us after release.
xfirst  inp inn                photodiode_prbs7 delay=1u amplitude=10u bias=10u
xsecond inp inn                photocurrent_prbs7 delay=23.3u amplitude=10u bias=10u
* From 23.3 us the corners of this pulse hold every step to 25 ps
vgrid   grid  0     pulse(0 1 23.3u 25p 25p 25p 100p)
rgrid   grid  0     1k
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save outp outn xdut.vint inp
tran 10p 23.96u 0 200n
let vod = v(outp) - v(outn)
meas tran vod_settled find vod at=23.2u
meas tran vint_v find v(xdut.vint) at=23.2u
meas tran input_max_v max v(inp) from=1.3u to=3.3u
wrdata pdlink.txt vod
.endc
.end
