* an instance line with a parameter before its model
.subckt clampcell iovdd iovss vdd vss
X0 vdd trig w=8.5u vss iovss sg13_lv_nmos l=0.13u
X1 trig det vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends clampcell
