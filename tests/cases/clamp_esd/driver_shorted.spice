* a driver with both its source and its drain on the gate net
.subckt clampcell iovdd iovss vdd vss
X0 vdd trig vss iovss sg13_lv_nmos w=8.5u l=0.13u
X1 trig det trig__p1 vdd sg13_lv_pmos w=4u l=0.13u
.ends clampcell
