* a netlist cut short before .ends
.subckt clampcell iovdd iovss vdd vss
X0 vdd trig vss iovss sg13_lv_nmos w=8.5u l=0.13u
X1 trig det vdd vdd sg13_lv_pmos w=4u l=0.13u
