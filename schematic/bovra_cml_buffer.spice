* bovra_cml_buffer: HBT CML input buffer, inp and inn to outp and outn

.subckt bovra_cml_buffer iovdd iovss vdd vss esd bias outp outn inp inn

* input pair: outp follows inp
XQ1 outn inp tail iovss npn13G2 Nx=2
XQ2 outp inn tail iovss npn13G2 Nx=2

* loads, 160 ohm
XRL1 iovdd outn iovss rppd w=2u l=0.96u
XRL2 iovdd outp iovss rppd w=2u l=0.96u

* tail: the bias track's mirror, eight emitters against the bias cell's
* one, over an eighth of its emitter resistor
XQ3A tail bias e3 iovss npn13G2 Nx=4
XQ3B tail bias e3 iovss npn13G2 Nx=4
XRE e3 iovss iovss rppd w=4u l=8.2u

.ends bovra_cml_buffer
