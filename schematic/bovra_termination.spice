* bovra_termination: 100 ohm differential termination with a decoupled centre tap

.subckt bovra_termination iovdd iovss vdd vss esd vcm padp padn inp inn

* padp leg, pad to centre tap
XRP1 padp p1 iovss rppd w=23.4u l=0.5u
XRP2 p1 p2 iovss rppd w=23.4u l=0.5u
XRP3 p2 p3 iovss rppd w=23.4u l=0.5u
XRP4 p3 vcm iovss rppd w=23.4u l=0.5u

* padn leg
XRN1 padn n1 iovss rppd w=23.4u l=0.5u
XRN2 n1 n2 iovss rppd w=23.4u l=0.5u
XRN3 n2 n3 iovss rppd w=23.4u l=0.5u
XRN4 n3 vcm iovss rppd w=23.4u l=0.5u

* centre-tap decoupling, thick-oxide gate under the rails
XC1 iovss vcm iovss iovss sg13_hv_nmos w=40u l=3u ng=4 m=10

.ends bovra_termination
