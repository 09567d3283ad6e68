* bovra_secondary_clamp: diode clamp on the protected nodes, behind R_ESD

.subckt bovra_secondary_clamp iovdd iovss vdd vss esd vcm inp inn

* inp and inn to the rails
XUPP inp iovdd dpantenna w=8.1u l=0.64u
XUPN inn iovdd dpantenna w=8.1u l=0.64u
XLOP iovss inp dantenna w=3u l=0.64u
XLON iovss inn dantenna w=3u l=0.64u

* two diodes in series each way between inp and inn, each in its own well
XS1 inp s1 dpantenna w=21.1u l=0.64u
XS2 s1 inn dpantenna w=21.1u l=0.64u
XS3 inn s2 dpantenna w=21.1u l=0.64u
XS4 s2 inp dpantenna w=21.1u l=0.64u

.ends bovra_secondary_clamp
