* GUMTIA standby current in power-down
* ==============================================================================
* standby.sp  Supply current and held levels with pd high
* ==============================================================================
.include ../cells/gumtia.sp

* ------------------------------------------------------------------------------
* Receiver, host pins and photodiode
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Low gain, then power-down from 1 us with a 1 ns edge, both driven by the host
vlg     lg    0     {vdd}
vpd     pd    0     pwl(0 0 1u 0 1.001u {vdd})
xdut    inp inn outp outn vdd 0 pd lg                              gumtia
* The low-gain ambient of 125 uA with the 50 uA signal peak into inp, the
* peak alone into inn, from a cathode supply of the photodiode's own
vcathode cathode 0  {vdd}
iphotop cathode inp dc 175u
iphoton cathode inn dc 50u
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
* Photodiode junctions, so that a missing current path shows as a clamp
dphotop inp   cathode photodiode
dphoton inn   cathode photodiode
.model photodiode d is=1e-14 n=1
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save vdd vdd#branch vpd#branch inp inn outp outn xdut.xopen.fbp xdut.xopen.fbn xdut.o2p xdut.o2n
save xdut.clamp xdut.xopen.vbn xdut.xopen.vbp xdut.vint
tran 10n 12u
meas tran supply_a   avg i(vdd)   from=11u to=12u
meas tran pin_a      avg i(vpd)   from=11u to=12u
let standby_ua = -supply_a * 1e6
let pd_pin_ua = -pin_a * 1e6
let inputs = v(inp) * (v(inp) ge v(inn)) + v(inn) * (v(inn) gt v(inp))
let fbs = v(xdut.xopen.fbp) * (v(xdut.xopen.fbp) ge v(xdut.xopen.fbn)) + v(xdut.xopen.fbn) * (v(xdut.xopen.fbn) gt v(xdut.xopen.fbp))
let outs = v(outp) * (v(outp) ge v(outn)) + v(outn) * (v(outn) gt v(outp))
meas tran input_max_v max inputs from=1.5u to=12u
meas tran fb_max_v    max fbs    from=1.5u to=12u
meas tran out_max_v   max outs   from=1.5u to=12u
meas tran o2_v        find v(xdut.o2p) at=12u
meas tran clamp_gate_v find v(xdut.clamp) at=12u
meas tran vbn_v       find v(xdut.xopen.vbn) at=12u
meas tran vbp_v       find v(xdut.xopen.vbp) at=12u
let vbp_drop_v = v(vdd)[0] - vbp_v
print standby_ua pd_pin_ua input_max_v fb_max_v out_max_v o2_v clamp_gate_v vbn_v vbp_drop_v
.endc
.end
