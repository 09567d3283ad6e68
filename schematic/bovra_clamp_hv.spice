* bovra_clamp_hv: 3.3 V rail clamp, iovdd to iovss, with an RC detector, a driver and a keeper

.subckt bovra_clamp_hv iovdd iovss vdd vss

* detector resistor, iovdd to det: sixteen rppd segments in series
XR1 iovdd r1 iovss rppd w=0.5u l=42u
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

* detector capacitor, det to iovss: thick-oxide gate
XC1 iovss det iovss iovss sg13_hv_nmos w=120u l=2.5u ng=10 m=2

* driver and keeper of the clamp gate trig
XMP trig det iovdd iovdd sg13_hv_pmos w=16u l=0.45u ng=4
XMK trig det iovss iovss sg13_hv_nmos w=1u l=1u

* clamp device: 40 fingers of 52 um
XMC iovdd trig iovss iovss sg13_hv_nmos w=2080u l=0.45u ng=40

.ends bovra_clamp_hv
