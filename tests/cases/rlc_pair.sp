* ==============================================================================
* rlc_pair.sp  Series RLC pole pair at 159.15 MHz, Q of 2
* ==============================================================================
vin in 0 dc 0 ac 1
r1  in a 50
l1  a b 100n
c1  b 0 10p
.control
ac dec 20 1e6 1e10
wrdata rlc_pair.txt v(b)
.endc
.end
