* bovra_clamp_lv: 1.2 V rail clamp, vdd to vss, with an RC detector, a driver and a keeper

.subckt bovra_clamp_lv iovdd iovss vdd vss

* detector resistor, vdd to det: sixteen rppd segments in series
XR1 vdd r1 iovss rppd w=0.5u l=42u
XR2 r1 r2 iovss rppd w=0.5u l=42u
XR3 r2 r3 iovss rppd w=0.5u l=42u
XR4 r3 r4 iovss rppd w=0.5u l=42u
XR5 r4 r5 iovss rppd w=0.5u l=42u
XR6 r5 r6 iovss rppd w=0.5u l=42u
XR7 r6 r7 iovss rppd w=0.5u l=42u
XR8 r7 r8 iovss rppd w=0.5u l=42u
XR9 r8 r9 iovss rppd w=0.5u l=42u
XR10 r9 r10 iovss rppd w=0.5u l=42u
XR11 r10 r11 iovss rppd w=0.5u l=42u
XR12 r11 r12 iovss rppd w=0.5u l=42u
XR13 r12 r13 iovss rppd w=0.5u l=42u
XR14 r13 r14 iovss rppd w=0.5u l=42u
XR15 r14 r15 iovss rppd w=0.5u l=42u
XR16 r15 det iovss rppd w=0.5u l=42u

* detector capacitor, det to vss: thick-oxide gate under the rails
XC1 vss det vss iovss sg13_hv_nmos w=48u l=2.5u ng=4 m=5

* driver and keeper of the clamp gate trig
XMP trig det vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMK trig det vss iovss sg13_lv_nmos w=1u l=0.5u

* clamp device: two bands of two columns of 30 fingers, 8.5 um each
XMC vdd trig vss iovss sg13_lv_nmos w=1020u l=0.13u ng=120

.ends bovra_clamp_lv
