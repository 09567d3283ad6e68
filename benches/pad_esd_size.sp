* pad_esd_size: the smallest junction perimeter of any pad diode, read from the extracted netlist

* The deck only places the cell, so that its extracted netlist is written
* into the run's folder; benches/pad_esd_size.py reads it there.
* The pad pair holds only diodes and rppd, which have no normal-operation
* voltage limit, so the bench has no SOA margin.
xdut iovdd 0 vdd 0 esd padp padn inp inn bovra_pad_pair
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vesd esd 0 {vddio - 0.7}
vp padp 0 {vddio - 0.65}
vn padn 0 {vddio - 0.65}
vinp inp 0 {vddio - 0.65}
vinn inn 0 {vddio - 0.65}

.control
op
.endc
.end
