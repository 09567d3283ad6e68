* secondary_clamp: capacitance the clamp adds to each protected node, C-V at 10 MHz at the operating common mode

* Each protected node in turn carries a 1 V AC source on the common mode,
* vddio - 0.65 V as in the pad benches, with the other node, vcm, iovdd
* and esd held at their operating levels. The current's imaginary part
* over 2 pi f is the capacitance: the diodes' junctions, the series
* strings to the other node and the cell's wiring. The cell has no device
* with a voltage limit, so the bench has no SOA margin. i_leak_na is the
* standby current from iovdd, which for these diodes reads at the floor
* that ngspice's gmin sets.
.param vcommon = {vddio - 0.65}

xdut iovdd 0 vdd 0 esd vcm inp inn bovra_secondary_clamp

vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vesd esd 0 {vddio - 0.7}
vvcm vcm 0 {vcommon}
vp inp 0 dc {vcommon} ac 1
vn inn 0 dc {vcommon} ac 0

.control
op
let ileak = abs(i(vio)) * 1e9
echo "i_leak_na = $&ileak"
ac lin 1 10meg 10meg
let cp = -imag(i(vp)) / (2 * pi * 10e6) * 1e15
echo "c_node_ff = $&cp"
alter vp ac = 0
alter vn ac = 1
ac lin 1 10meg 10meg
let cn = -imag(i(vn)) / (2 * pi * 10e6) * 1e15
echo "c_node_ff = $&cn"
.endc
.end
