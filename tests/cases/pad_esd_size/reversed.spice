* the same diodes in the other order
.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn
X4 iovss padp__7 dantenna l=0.64u w=29u
X3 padn__2 esd dpantenna l=0.64u w=30u
X2 iovdd esd dpantenna l=1u w=10u
X1 iovss padn dantenna l=0.64u w=28.5u
X0 padp esd dpantenna l=0.64u w=28.6u
.ends bovra_pad_pair
