* GUMTIA idle supply power and DC levels
* ==============================================================================
* power.sp  Supply power from a transient, no input
* ==============================================================================
.include ../cells/gumtia.sp

vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 0 lg                               gumtia
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save vdd vdd#branch inp xdut.xopen.o1p xdut.o1cm xdut.o2p xdut.o2n outp outn xdut.vint
save xdut.xopen.vicm
tran 10n 10u
meas tran supply_a avg i(vdd) from=8u to=10u
meas tran supply_v avg v(vdd) from=8u to=10u
let mw = -supply_a * supply_v * 1e3
let ma = -supply_a * 1e3
meas tran vi_v    avg v(inp)        from=8u to=10u
meas tran o1_v    avg v(xdut.xopen.o1p)   from=8u to=10u
meas tran o1cm_v  avg v(xdut.o1cm)  from=8u to=10u
meas tran o2_v    avg v(xdut.o2p)   from=8u to=10u
meas tran out_v   avg v(outp)       from=8u to=10u
let output_mean = (v(outp) + v(outn)) / 2
meas tran out_cm_v avg output_mean   from=8u to=10u
meas tran vint_v  avg v(xdut.vint)  from=8u to=10u
meas tran vicm_v  avg v(xdut.xopen.vicm) from=8u to=10u
let o1_drop_v = supply_v - o1_v
let o2_drop_v = supply_v - o2_v
print mw ma o1_drop_v o2_drop_v out_cm_v
.endc
.end
