* clamp_hv_power: bovra_clamp_hv stays off while iovdd ramps up in 1 ms and in 10 us

* Two copies of the cell, one for each ramp, and a transient for each, with
* a step a fiftieth of its ramp. vdd is held at the corner's value and both
* grounds at 0. The figure is the highest voltage the clamp gate trig
* reaches, during the ramp and for a tenth of it after.
.param t_slow = 1m
.param t_fast = 10u

xslow vslow 0 vcore 0 bovra_clamp_hv
xfast vfast 0 vcore 0 bovra_clamp_hv
vcore vcore 0 {vdd}
vslow vslow 0 pwl(0 0 {t_slow} {vddio})
vfast vfast 0 pwl(0 0 {t_fast} {vddio})

.control
set filetype=ascii
tran 200n 11u
write soa_fast.raw
meas tran trigger_10us_v max v(xfast.trig)
tran 20u 1.1m
write soa_slow.raw
meas tran trigger_1ms_v max v(xslow.trig)
.endc
.end
