* the kit's sg13g2_buf_4 into 20 fF at ff, -40 C and vdd 1.32 V: how far its nodes pass the rails

.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.temp -40

vdd vdd 0 1.32
vin a 0 pulse(0 1.32 100p 20p 20p 480p 1n)

* DRIVER AND LOAD
xdrive b a vdd 0 sg13g2_inv_2
xbuf x b vdd 0 sg13g2_buf_4
cload x 0 20f

.control
set num_threads = 1
tran 0.2p 2.1n
meas tran out_high max v(x)
meas tran out_low min v(x)
meas tran inner_high max v(xbuf.net1)
meas tran inner_low min v(xbuf.net1)
let above = inner_high - 1.32
let below = -inner_low
let out_above = out_high - 1.32
let out_below = -out_low
echo "lv_inner_above_rail_v = $&above"
echo "lv_inner_below_rail_v = $&below"
echo "lv_output_above_rail_v = $&out_above"
echo "lv_output_below_rail_v = $&out_below"
.endc
.end
