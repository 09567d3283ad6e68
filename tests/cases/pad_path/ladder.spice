* pad_path hand case: pad -(0.3)- Dp anode; Dp cathode -(0.2)- a; a -(1.0)- each of two fingers' esd terminals
* (the fingers share no terminal); padn's Dp hangs off a as well, through 0.4. A parallel path
* 0.6 + 0.6 from the pad to the cathode by a second route. Hand: padp (0.3 || 1.2) + 0.2 + (1.0 || 1.0) = 0.94 ohm;
* padn 0.4 + 0.5 = 0.9 ohm. Capacitors, Dn, D1 and the termination's rppd are left out of the sum.
.subckt bovra_slice iovdd iovss vdd vss esd padp padn inp inn vcm
R1 padp padp__n1 0.3
X1 padp__n1 esd__n1 dpantenna l=0.64u w=28.6u
R2 esd__n1 esd__a 0.2
R3 padp padp__n2 0.6
R4 padp__n2 esd__n1 0.6
R5 esd__a esd__f1 1.0
R6 esd__a esd__f2 1.0
X2 esd__f1 x1_trig__g1 iovss__s1 iovss sg13_hv_nmos w=37u l=0.45u
X3 iovss__s2 x1_trig__g2 esd__f2 iovss sg13_hv_nmos w=37u l=0.45u
X4 padn esd__n2 dpantenna l=0.64u w=28.6u
R7 esd__n2 esd__a 0.4
X5 iovss padp dantenna l=0.64u w=28.6u
X6 iovdd esd__a dpantenna l=0.64u w=28.6u
X7 padp vcm iovss rppd l=0.5u w=16.6u b=0
R8 iovss iovss__s1 0.1
C1 padp iovss 10f
Rfloat0 net_1 0 1e15
.ends bovra_slice
