* bovra_pad_pair: two pads with their ESD diodes and R_ESD

.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn

* padp: Dn to iovss, Dp to the esd bus, R_ESD to the protected node
XDNP iovss padp dantenna w=28.6u l=0.64u
XDPP padp esd dpantenna w=28.6u l=0.64u
XRP1 padp rp iovss rppd w=10u l=5.4u
XRP2 rp inp iovss rppd w=10u l=5.4u

* padn
XDNN iovss padn dantenna w=28.6u l=0.64u
XDPN padn esd dpantenna w=28.6u l=0.64u
XRN1 padn rn iovss rppd w=10u l=5.4u
XRN2 rn inn iovss rppd w=10u l=5.4u

* D1: the bus one diode below iovdd after power-up
XD1 iovdd esd dpantenna w=28.6u l=0.64u

.ends bovra_pad_pair
