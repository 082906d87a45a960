* GUMTIA link from power-up under ambient light
* ==============================================================================
* link.sp  Power-up, ambient cancelled, 127 bits decided
* ==============================================================================
.include ../cells/gumtia.sp
.include stimulus/prbs7.sp

* ------------------------------------------------------------------------------
* Receiver, supply ramp and ambient light
* ------------------------------------------------------------------------------
vdd     vdd   0     dc {vdd} pwl(0 0 1u {vdd})
xdut    inp inn outp outn vdd 0 0 0                                gumtia
* 20 uA of ambient on inp, on with the supply
iamb    0     inp   dc 0 pwl(0 0 1u 20u)
* Pattern from 60 us, once the cancellation has settled
xphoto  inp inn                photodiode_prbs7 delay=60u amplitude=10u bias=10u
* The ramp and settling may take long steps, but from 60 us the corners of this
* pulse hold every step to 25 ps so that the decided samples are resolved
vgrid   grid  0     pulse(0 1 60u 25p 25p 25p 100p)
rgrid   grid  0     1k
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save outp outn xdut.vint
tran 10p 60.66u 0 1u
let vod = v(outp) - v(outn)
meas tran vod_settled find vod at=59.9u
meas tran vint_v find v(xdut.vint) at=59.9u
wrdata link.txt vod
.endc
.end
