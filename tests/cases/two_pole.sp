* ==============================================================================
* two_pole.sp  Buffered RC poles at 15.92 MHz and 318.3 MHz
* ==============================================================================
iin 0 a dc 0 ac 1
r1  a 0 1k
c1  a 0 10p
e1  b 0 a 0 1
r2  b c 1k
c2  c 0 0.5p
.control
ac dec 20 1e6 1e10
wrdata two_pole.txt v(c)
.endc
.end
