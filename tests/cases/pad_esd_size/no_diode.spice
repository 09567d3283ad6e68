* a pad pair whose diodes are gone; D1 alone stays, off the pads
.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn
X2 iovdd esd dpantenna l=0.64u w=28.6u
X5 inp padp iovss rppd l=3.6u w=10u b=0
.ends bovra_pad_pair
