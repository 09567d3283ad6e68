* a pad diode with its length only
.subckt bovra_pad_pair iovdd iovss vdd vss esd padp padn inp inn
X0 padp esd dpantenna l=0.64u
.ends bovra_pad_pair
