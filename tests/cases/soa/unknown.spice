.subckt cell vcc vee inp inn outp outn bias
XQ1 outp inp tail vee npn13G2 Nx=1
XJ1 outp inp tail jfetmodel
.ends cell
