* a cell with a device that has no ESD limit
.subckt cell iovdd iovss esd pad inp
X0 pad inp iovss rhigh l=2u w=1u
.ends cell
