* two pads' diodes of unequal perimeters, and D1 off the pads (not counted)
.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn
X0 padp esd dpantenna l=0.64u w=28.6u
X1 iovss padn dantenna l=0.64u w=28.5u
X2 iovdd esd dpantenna l=1u w=10u
X3 padn__2 esd dpantenna l=0.64u w=30u
X4 iovss padp__7 dantenna l=0.64u w=29u
X5 inp padp iovss rppd l=3.6u w=10u b=0
C0 padp iovss 1.5f
.ends bovra_pad_pair
