* clamp_bus_hbm: esd bus overshoot and clamp on-time of bovra_clamp_bus under a 2 kV HBM-equivalent zap

* The zap is 1.33 A peak, rising in 10 ns and decaying with 150 ns, into
* the esd bus with iovss grounded: a 2 kV waveform behind 1.5 kohm, whose
* short-circuit current is that pulse and which cannot drive the bus once
* the pulse has gone. iovdd, vdd and vss are at 0, nothing powered.
.param v_hbm = 2000
.param r_hbm = 1.5k
.param t_rise = 10n
.param t_decay = 150n

xdut 0 0 0 0 esd bovra_clamp_bus
bzap zap 0 v = time < t_rise ? v_hbm * time / t_rise : v_hbm * exp(-(time - t_rise) / t_decay)
rhbm zap esd {r_hbm}

* Threshold of one clamp finger at this corner: the saturation threshold, the
* gate voltage at 100 nA x W/L with the corner's vddio on its drain.
xfinger fd fg 0 0 sg13_hv_nmos w=37u l=0.45u
vfd fd 0 {vddio}
vfg fg 0 0

.control
set filetype=ascii
dc vfg 0 2 1m
meas dc vth_v when i(vfd)=-8.22e-6
set vth = $&vth_v
tran 0.5n 2u
write soa_zap.raw
meas tran v_peak_v max v(esd)
meas tran t_off when v(xdut.trig)=$vth fall=last
let on_time_ns = t_off * 1e9
echo "on_time_ns = $&on_time_ns"
.endc
.end
