* ==============================================================================
* rc_pole.sp  Single RC pole at 159.15 MHz for the pole finder
* ==============================================================================
iin 0 a dc 0 ac 1
r1  a 0 1k
c1  a 0 1p
.control
ac dec 20 1e6 1e10
wrdata rc_pole.txt v(a)
.endc
.end
