* two HBTs alone
.subckt cell vcc vee inp inn outp outn bias
XQ1 outp inp tail vee npn13G2 Nx=1
XQ2 outn inn tail vee npn13G2 Nx=1
.ends cell
