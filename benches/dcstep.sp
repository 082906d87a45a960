* GUMTIA output offset after an ambient step
* ==============================================================================
* dcstep.sp  50 uA DC step into each input in turn, offset 20 us later
* ==============================================================================
.include ../cells/gumtia.sp

vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 0 lg                               gumtia
* 50 uA from 1 us with a 100 ps edge, into inp first and then into inn,
* unless a row sets another step
.param ambient = 50u
iambp   0     inp   dc 0 pwl(0 0 1u 0 1.0001u {ambient})
iambn   0     inn   dc 0 pwl(0 0 1u 0 1.0001u 0)
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f
* Carries the step into the control section
vstep   step_s 0    dc {ambient}
rstep   step_s 0    1meg

.control
set num_threads=1
save outp outn xdut.vint step_s
* ------------------------------------------------------------------------------
* Step into inp
* ------------------------------------------------------------------------------
tran 10n 21u
let vod = v(outp) - v(outn)
set wr_vecnames
wrdata dcstep.txt vod v(xdut.vint)
meas tran vint_rest_v  find v(xdut.vint) at=0.9u
meas tran vint_inp_v   find v(xdut.vint) at=21u
meas tran vod_inp      find vod at=21u
let offset_inp_mv = abs(vod_inp) * 1e3

* ------------------------------------------------------------------------------
* Step into inn
* ------------------------------------------------------------------------------
alter @iambp[pwl] = [ 0 0 1u 0 1.0001u 0 ]
let step_a = v(step_s)[0]
alter @iambn[pwl] = [ 0 0 1u 0 1.0001u $&step_a ]
tran 10n 21u
let vod = v(outp) - v(outn)
meas tran vint_inn_v   find v(xdut.vint) at=21u
meas tran vod_inn      find vod at=21u
let offset_inn_mv = abs(vod_inn) * 1e3

let offset_inp_mv = tran1.offset_inp_mv
let offset_mv = max(offset_inp_mv, offset_inn_mv)
let vint_up_v = tran1.vint_inp_v - tran1.vint_rest_v
let vint_down_v = tran1.vint_rest_v - vint_inn_v
print offset_mv offset_inp_mv offset_inn_mv vint_up_v vint_down_v
.endc
.end
