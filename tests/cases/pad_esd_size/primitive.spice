* a primitive diode on a pad: no w and l to read
.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn
D0 padp esd dmodel area=18p pj=58u
X1 iovss padn dantenna l=0.64u w=28.6u
.ends bovra_pad_pair
