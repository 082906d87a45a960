* GUMTIA recovery from a forced collapsed state
* ==============================================================================
* collapse.sp  Release from o1 low, o2 high and the inputs high
* ==============================================================================
.include ../cells/gumtia.sp

* ------------------------------------------------------------------------------
* Receiver held in the dead state, then released
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
xdut    inp inn outp outn vdd 0 0 0                                gumtia
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f
* 0.35 mA out of each o1 node and 0.3 mA into each input until 5 us, released in 10 ns
ipullp  xdut.xopen.o1p 0 dc 0 pwl(0 0 1u 0.35m 5u 0.35m 5.01u 0)
ipulln  xdut.xopen.o1n 0 dc 0 pwl(0 0 1u 0.35m 5u 0.35m 5.01u 0)
ipushp  0     inp   dc 0 pwl(0 0 1u 0.3m 5u 0.3m 5.01u 0)
ipushn  0     inn   dc 0 pwl(0 0 1u 0.3m 5u 0.3m 5.01u 0)

.control
set num_threads=1
save vdd vdd#branch inp inn xdut.xopen.o1p xdut.xopen.o1n xdut.o1cm xdut.o2p xdut.o2n
save xdut.xopen.vicm xdut.xopen.vcm1 xdut.fbcm xdut.vint outp outn
op
let started_ma = -i(vdd) * 1e3
let supply = v(vdd)
let vi_op = v(inp)
let o1_op = v(xdut.o1cm)
let o2_op = (v(xdut.o2p) + v(xdut.o2n)) / 2
let vint_op = v(xdut.vint)
tran 10n 35u
meas tran o1_held_v find v(xdut.xopen.o1p) at=4.9u
meas tran o2_held_v find v(xdut.o2p) at=4.9u
meas tran in_held_v find v(inp) at=4.9u
.include settle.inc
if ok[last] < 0.5
  echo "collapse: current or levels outside their windows at the end, no figure"
  quit
end
let settled_s = vecmax(time * (1 - ok))
let recover_us = (settled_s - 5.01u) / 1e-6
print recover_us
.endc
.end
