* a clamp cell with no driver
.subckt clampcell iovdd iovss vdd vss
X0 vdd trig vss iovss sg13_lv_nmos w=8.5u l=0.13u
.ends clampcell
