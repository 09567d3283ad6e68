* clamp_bus_leak: standby current of bovra_clamp_bus from the esd bus

* The bus held at the corner's vddio, the most it reaches in the slice
* (there it sits one diode below iovdd); iovdd at vddio, vdd at its vdd,
* both grounds at 0.
xdut iovdd 0 vdd 0 esd bovra_clamp_bus
vbus esd 0 {vddio}
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}

.control
set filetype=ascii
op
write soa_op.raw
let i_leak_na = -i(vbus) * 1e9
echo "i_leak_na = $&i_leak_na"
.endc
.end
