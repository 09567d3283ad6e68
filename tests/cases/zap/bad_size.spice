* a diode whose width cannot be read
.subckt cell iovdd iovss esd pad inp
X0 iovss pad dantenna l=0.64u w=wide
.ends cell
