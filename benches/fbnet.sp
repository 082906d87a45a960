* GUMTIA feedback network, phantom zero
* ==============================================================================
* fbnet.sp  R_F, C_F and the phantom zero of each side of the network
* ==============================================================================
.include ../cells/gumtia_fbnet.sp

* ------------------------------------------------------------------------------
* Network with every terminal held
* ------------------------------------------------------------------------------
* Each side is read as a transfer admittance, from one driven terminal to the
* current into its held partner. Capacitance from the network to the other
* side's nets then goes to held nodes and stays out of the figure, which a
* drive through the followers with floating inputs would fold into R_F.
xdut    inp   inn   fbp   fbn   0     0                            gumtia_fbnet
.param level = 0.6
vinp    inp   0     dc {level} ac 1
vinn    inn   0     dc {level} ac 0
vfbp    fbp   0     dc {level}
vfbn    fbn   0     dc {level}

.control
set num_threads=1
save vfbp#branch vfbn#branch
ac dec 20 10k 1g
* The drive of inp reaches fbn through the P side
let yp = vfbn#branch
let gp = real(yp)
let cp = imag(yp) / (2 * pi * frequency)
meas ac gp_dc find gp at=10k
meas ac cp_hf find cp at=100meg
alter vinp acmag = 0
alter vinn acmag = 1
ac dec 20 10k 1g
let yn = vfbp#branch
let gn = real(yn)
let cn = imag(yn) / (2 * pi * frequency)
meas ac gn_dc find gn at=10k
meas ac cn_hf find cn at=100meg
let zero_mhz = ac1.gp_dc / (2 * pi * ac1.cp_hf) / 1e6
let zero_inn_mhz = gn_dc / (2 * pi * cn_hf) / 1e6
let zero_mismatch_pct = 200 * abs(zero_mhz - zero_inn_mhz) / (zero_mhz + zero_inn_mhz)
let rf_ohm = 1 / ac1.gp_dc
let cf_ff = ac1.cp_hf * 1e15
print zero_mhz zero_inn_mhz zero_mismatch_pct rf_ohm cf_ff
.endc
.end
