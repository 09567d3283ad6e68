* a slice-like cell as signoff's extraction writes it: pad diodes, a series rppd, an HBT, two MOS, wiring
.subckt cell iovdd iovss esd pad inp
X0 iovss pad dantenna l=0.64u w=28.6u
X1 pad esd dpantenna l=0.64u w=28.6u
X2 pad inp__1 iovss rppd l=5.4u w=10u b=0
R0 inp__1 inp 0.5
X3 out inp tail iovss npn13G2 Nx=2 selft=1
X4 iovss inp iovss iovss sg13_hv_nmos w=10u l=3u
X5 out inp iovss iovss sg13_lv_nmos w=1u l=0.13u
C0 pad iovss 2f
.ends cell
