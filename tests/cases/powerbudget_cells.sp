* ==============================================================================
* powerbudget_cells.sp  Resistor blocks of the power budget test receiver
* ==============================================================================
* One resistor across the supply, 1 mA at 1.8 V
.subckt small_load vdd vss
rload   vdd   vss   1.8k
.ends small_load

* Two supply ports, 1 mA and 2 mA at 1.8 V
.subckt small_pair vdd vdda vss
rmain   vdd   vss   1.8k
raux    vdda  vss   900
.ends small_pair

* Input loads with no supply port
.subckt small_feed inp inn vss
rinp    inp   vss   10k
rinn    inn   vss   10k
.ends small_feed
