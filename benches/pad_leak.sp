* pad_leak: each pad's leakage at the operating common mode, in the slice with the bus clamp

* Both pads and both protected nodes sit at the common mode, iovdd and
* vdd at the corner's supplies. The esd bus is left to D1 and
* bovra_clamp_bus, as in the slice, so it settles where D1's forward
* current meets the clamp's leakage. Each pad's figure is the current
* its source delivers, as a magnitude (Dp and Dn may leak either way).
.param vcommon = {vddio - 0.65}

xdut iovdd 0 vdd 0 esd padp padn inp inn bovra_pad_pair
xclamp iovdd 0 vdd 0 esd bovra_clamp_bus

vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vp padp 0 {vcommon}
vn padn 0 {vcommon}
vinp inp 0 {vcommon}
vinn inn 0 {vcommon}

.control
set filetype=ascii
op
write soa_op.raw
let ip = abs(i(vp)) * 1e9
let in = abs(i(vn)) * 1e9
let vbus = v(esd)
echo "i_leak_na = $&ip"
echo "i_leak_na = $&in"
echo "v_esd_v = $&vbus"
.endc
.end
