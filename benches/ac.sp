* GUMTIA transimpedance, bandwidth and peaking
* ==============================================================================
* ac.sp  Transimpedance response of the whole receiver
* ==============================================================================
.include ../cells/gumtia.sp

* ------------------------------------------------------------------------------
* Receiver and photodiode
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
* Mode pins: receiver on, gain from lg (0 normal, 1 low)
.param lg = 0
vlg     lg    0     {lg * vdd}
xdut    inp inn outp outn vdd 0 0 lg                               gumtia
* Complementary photocurrent, one ampere into inp and out of inn
iphoto  inn   inp   dc 0 ac 1
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
set num_threads=1
save outp outn
ac dec 40 100k 10g
let zt_db = db(v(outp) - v(outn))
meas ac zt_1meg_dbohm find zt_db at=1meg
meas ac zt_max_dbohm max zt_db from=1meg to=10g
let corner_db = zt_1meg_dbohm - 3
meas ac bw_hz when zt_db=corner_db fall=1
let bw_mhz = bw_hz / 1e6
* The maximum includes the 1 MHz point, so only rounding can make this negative
let rise_db = zt_max_dbohm - zt_1meg_dbohm
let peaking_db = (rise_db + abs(rise_db)) / 2
print bw_mhz peaking_db
let zt = v(outp) - v(outn)
wrdata zt.txt zt
.endc
.end
