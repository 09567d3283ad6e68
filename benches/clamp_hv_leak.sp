* clamp_hv_leak: standby current of bovra_clamp_hv from iovdd

* iovdd at the corner's vddio, vdd at its vdd, both grounds at 0.
xdut iovdd 0 vdd 0 bovra_clamp_hv
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}

.control
set filetype=ascii
op
write soa_op.raw
let i_leak_na = -i(vio) * 1e9
echo "i_leak_na = $&i_leak_na"
.endc
.end
