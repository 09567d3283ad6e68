* clamp_lv_leak: standby current of bovra_clamp_lv from vdd

* vdd at the corner's value, the 3.3 V domain at vddio, both grounds at 0.
xdut iovdd 0 vdd 0 bovra_clamp_lv
vcore vdd 0 {vdd}
vio iovdd 0 {vddio}

.control
set filetype=ascii
op
write soa_op.raw
let i_leak_na = -i(vcore) * 1e9
echo "i_leak_na = $&i_leak_na"
.endc
.end
