* cml_bias: the common mode that bovra_cml_bias sets on vcm, as iovdd less vcm

* The bias cell feeds a bovra_cml_buffer's tail, and vcm feeds the buffer's
* inputs through two 50 ohm legs, as the termination does.
xbias iovdd 0 vdd 0 esd vcm bias inp inn bovra_cml_bias
xbuf iovdd 0 vdd 0 esd bias outp outn inp inn bovra_cml_buffer
rtp inp vcm 50
rtn inn vcm 50
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vesd esd 0 {vddio - 0.5}

.control
set filetype=ascii
op
write soa_op.raw
let headroom = v(iovdd) - v(vcm)
let vbias = v(bias)
echo "vcm_headroom_v = $&headroom"
echo "v_bias_v = $&vbias"
.endc
.end
