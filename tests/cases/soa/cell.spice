* a buffer-like cell: pair, tail, load resistors, and a thin- and a thick-oxide MOS
.subckt cell vcc vee inp inn outp outn bias
XQ1 outp inp tail vee npn13G2 Nx=1
XQ2 outn inn tail vee npn13G2 Nx=1
XQ3 tail bias vee vee npn13G2 Nx=1
XR1 vcc outp vee rppd w=1u l=1u
XMN outp bias vee vee sg13_lv_nmos w=1u l=0.13u
XMH outn bias vee vee sg13_hv_nmos w=1u l=0.45u
.ends cell
