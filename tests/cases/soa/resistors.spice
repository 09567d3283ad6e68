.subckt cell vcc vee inp inn outp outn bias
XR1 vcc outp vee rppd w=1u l=1u
.ends cell
