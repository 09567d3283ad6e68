* pad_cap: each pad's capacitance with its bond pad, C-V at 10 MHz at the operating common mode

* Each pad in turn carries a 1 V AC source on the common mode, the other
* pad and both protected nodes are held at the common mode, and esd sits
* one diode below iovdd, as D1 holds it after power-up. The current's
* imaginary part over 2 pi f is the capacitance: bond pad (models/
* bovra_bondpad.lib), pad diodes and wiring. At 10 MHz the antenna
* diodes' series resistance does not hide their junctions (DR-6).
* The pad pair holds only diodes and rppd, which have no normal-operation
* voltage limit, so the bench has no SOA margin.
.param vcommon = {vddio - 0.65}

xdut iovdd 0 vdd 0 esd padp padn inp inn bovra_pad_pair
xbondp padp 0 bovra_bondpad
xbondn padn 0 bovra_bondpad

vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vesd esd 0 {vddio - 0.7}
vinp inp 0 {vcommon}
vinn inn 0 {vcommon}
vp padp 0 dc {vcommon} ac 1
vn padn 0 dc {vcommon} ac 0

.control
let fmeas = 10e6
ac lin 1 10meg 10meg
let cp = -imag(i(vp)) / (2 * pi * fmeas) * 1e15
echo "c_pad_ff = $&cp"
alter vp ac = 0
alter vn ac = 1
ac lin 1 10meg 10meg
let cn = -imag(i(vn)) / (2 * pi * fmeas) * 1e15
echo "c_pad_ff = $&cn"
.endc
.end
