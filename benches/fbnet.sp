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
xdut    inp   inn   fbp   fbn   0     lg                           gumtia_fbnet
* Gain from lg (0 normal, 1 low). The switches' resistance follows the level,
* so set level to the receiver's input level at the corner (0.32 to 0.81 V).
.param lg = 0
.param level = 0.6
vlg     lg    0     {lg * vdd}
vinp    inp   0     dc {level} ac 1
vinn    inn   0     dc {level} ac 0
vfbp    fbp   0     dc {level}
vfbn    fbn   0     dc {level} ac 0

* Switch probe, schematic only: extraction renames the devices, so the on
* resistance is printed only with switches = 1 and --schematic.
.param switches = 0
vswitches switches 0 dc {switches}

.control
set num_threads=1
save vinp#branch vinn#branch vfbp#branch vfbn#branch switches
op
let probe = v(switches)
ac dec 20 10k 1g
* The drive of inp reaches fbn through the P side
let yp = vfbn#branch
let gp = real(yp)
let cp = imag(yp) / (2 * pi * frequency)
let cinp = -imag(vinp#branch) / (2 * pi * frequency)
meas ac gp_dc find gp at=10k
meas ac cp_hf find cp at=100meg
meas ac cinp_hf find cinp at=100meg
alter vinp acmag = 0
alter vinn acmag = 1
ac dec 20 10k 1g
let yn = vfbp#branch
let gn = real(yn)
let cn = imag(yn) / (2 * pi * frequency)
meas ac gn_dc find gn at=10k
meas ac cn_hf find cn at=100meg
* Load of fbn on its follower, C_F included
alter vinn acmag = 0
alter vfbn acmag = 1
ac dec 20 10k 1g
let cfbn = -imag(vfbn#branch) / (2 * pi * frequency)
meas ac cfbn_hf find cfbn at=100meg
let zero_mhz = ac1.gp_dc / (2 * pi * ac1.cp_hf) / 1e6
let zero_inn_mhz = ac2.gn_dc / (2 * pi * ac2.cn_hf) / 1e6
let zero_mismatch_pct = 200 * abs(zero_mhz - zero_inn_mhz) / (zero_mhz + zero_inn_mhz)
let rf_ohm = 1 / ac1.gp_dc
let cf_ff = ac1.cp_hf * 1e15
* Capacitance of each terminal to all but its partner
let load_inp_ff = (ac1.cinp_hf - ac1.cp_hf) * 1e15
let load_fbn_ff = (cfbn_hf - ac1.cp_hf) * 1e15
print zero_mhz zero_inn_mhz zero_mismatch_pct rf_ohm cf_ff load_inp_ff load_fbn_ff

* Switch on resistance, from the operating point
if op1.probe > 0.5
  setplot op1
  let ron_input_ohm  = 1 / @m.xdut.xinputp1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let ron_return_ohm = 1 / @m.xdut.xreturnp1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let ron_network_ohm = (ron_input_ohm + ron_return_ohm) / 3
  print ron_input_ohm ron_return_ohm ron_network_ohm
end
.endc
.end
