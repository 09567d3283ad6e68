* a pad diode whose width cannot be read
.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn
X0 padp esd dpantenna l=0.64u w=2x8.6u
X1 iovss padn dantenna l=0.64u w=28.6u
.ends bovra_pad_pair
