* diodes in another cell only
.subckt bovra_secondary iovss padp
X0 iovss padp dantenna l=0.64u w=28.6u
.ends bovra_secondary
