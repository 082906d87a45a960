* GUMTIA supply rejection of the differential output
* ==============================================================================
* psrr.sp  Differential output per volt of supply ripple
* ==============================================================================
.include ../cells/gumtia.sp

vdd     vdd   0     dc {vdd} ac 1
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
save outp outn
ac dec 20 100k 1g
let gain = mag(v(outp) - v(outn))
let gain_db = db(v(outp) - v(outn))
meas ac psrr_100k_db find gain_db at=100k
meas ac psrr_1meg_db find gain_db at=1meg
meas ac psrr_10meg_db find gain_db at=10meg
meas ac psrr_100meg_db find gain_db at=100meg
meas ac psrr_max_db max gain_db from=100k to=1g
print psrr_1meg_db psrr_10meg_db psrr_100meg_db psrr_max_db
wrdata psrr.txt gain
.endc
.end
