* a cell with a line that is no device of the kit
.subckt cell iovdd iovss esd pad inp
X0 iovss pad dantenna l=0.64u w=28.6u
L1 pad inp 1n
.ends cell
