* Thermal noise of one res_high_po unit of R_F against 4kTR
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
iref    0     top   dc 0 ac 1
xr      top   0     0     sky130_fd_pr__res_high_po w=2 l=2.8
.control
noise v(top) iref lin 11 1meg 200meg
setplot noise2
print inoise_total onoise_total
.endc
.end
