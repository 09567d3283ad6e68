* a clamp cell as an rc extraction names it: two clamp fingers, one with its
* drain and source written the other way round, a keeper and a driver
.subckt clampcell iovdd iovss vdd vss
X0 vdd__p1 trig__p0 vss iovss sg13_lv_nmos w=8.5u l=0.13u
X1 vss__p2 trig vdd__p3 iovss sg13_lv_nmos w=8.5u l=0.13u
X2 trig__p4 det vss iovss sg13_lv_nmos w=1u l=0.5u
X3 trig__p5 det vdd vdd sg13_lv_pmos w=4u
+ l=0.13u
R0 vdd vdd__p1 0.1
.ends clampcell
