* bovra_pad_pair: two pads with their ESD diodes and R_ESD

.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn

* padp: Dn to iovss, Dp to the esd bus, R_ESD to the protected node
XDNP iovss padp dantenna w=28.6u l=0.64u
XDPP padp esd dpantenna w=28.6u l=0.64u
XRP padp inp iovss rppd w=10u l=3.6u

* padn
XDNN iovss padn dantenna w=28.6u l=0.64u
XDPN padn esd dpantenna w=28.6u l=0.64u
XRN padn inn iovss rppd w=10u l=3.6u

* D1: the bus one diode below iovdd after power-up
XD1 iovdd esd dpantenna w=28.6u l=0.64u

.ends bovra_pad_pair
