* a clamp-like cell as signoff's extraction writes it: detector rppd, a thick- and a thin-oxide MOS, a diode, wiring
.subckt cell vcc vee
X0 vcc trig__1 vee rppd l=42u w=0.5u b=0
R0 trig__1 trig 2.0
X1 vcc trig vee vee sg13_hv_nmos w=10u l=0.45u
X2 out trig vee vee sg13_lv_nmos w=1u l=0.13u
X3 vee vcc dantenna l=0.64u w=4u
C0 trig vee 1f
.ends cell
