* bovra_cml_bias: tail bias on the bias track, and the common mode on vcm

.subckt bovra_cml_bias iovdd iovss vdd vss esd vcm bias inp inn

* reference: a diode-connected npn13G2 over its emitter resistor, fed from
* iovdd; its base is the bias track, a Vbe plus 0.45 of (iovdd - Vbe)
XRR iovdd bias iovss rppd w=0.5u l=10.1u
XQR bias bias er iovss npn13G2 Nx=1
XRER er iovss iovss rppd w=0.5u l=8.2u

* common mode: iovdd less 3/17 of it, from seventeen equal rppd segments,
* three above vcm and fourteen below
XRT1 iovdd t1 iovss rppd w=1u l=4.5u
XRT2 t1 t2 iovss rppd w=1u l=4.5u
XRT3 t2 vcm iovss rppd w=1u l=4.5u
XRB1 vcm b1 iovss rppd w=1u l=4.5u
XRB2 b1 b2 iovss rppd w=1u l=4.5u
XRB3 b2 b3 iovss rppd w=1u l=4.5u
XRB4 b3 b4 iovss rppd w=1u l=4.5u
XRB5 b4 b5 iovss rppd w=1u l=4.5u
XRB6 b5 b6 iovss rppd w=1u l=4.5u
XRB7 b6 b7 iovss rppd w=1u l=4.5u
XRB8 b7 b8 iovss rppd w=1u l=4.5u
XRB9 b8 b9 iovss rppd w=1u l=4.5u
XRB10 b9 b10 iovss rppd w=1u l=4.5u
XRB11 b10 b11 iovss rppd w=1u l=4.5u
XRB12 b11 b12 iovss rppd w=1u l=4.5u
XRB13 b12 b13 iovss rppd w=1u l=4.5u
XRB14 b13 iovss iovss rppd w=1u l=4.5u

.ends bovra_cml_bias
