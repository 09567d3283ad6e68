* a hierarchical pad as the kit's I/O netlist writes it, with its global substrate node
.subckt diodes anode cathode guard
Xstrip[0] anode cathode dantenna l=1.26um w=27.78um
.ends diodes
.subckt pad_cell iovss iovdd pad core
Xdn iovss pad iovdd diodes
XR pad core sub! rppd l=2.0um w=1.0um
Xinv iovss core iovss iovss sg13_hv_nmos l=0.45um w=2.65um
.ends pad_cell
