* slice_termination: differential resistance of the termination seen at the slice array's pads

* The slice array's rc extraction, supplies at the corner, a differential
* current into the pad ports where the bond pads land, and every other port
* left open; vcm comes from the slice's own bovra_cml_bias. The pad pair's
* wiring from each pad to its track lies in series with the termination
* here, which the termination bench, fed at the tracks, does not see.
.param idiff = 1m

xdut iovdd iovss vdd vss esd padp padn inp inn vcm bias outp outn out bovra_slice

* SUPPLIES
vio iovdd 0 {vddio}
vgnd iovss 0 0
vcore vdd 0 {vdd}
vcoregnd vss 0 0

* DIFFERENTIAL CURRENT AT THE PADS
ip 0 padp {idiff}
in padn 0 {idiff}

.control
set filetype=ascii
op
write soa_op.raw
let rdiff = (v(padp) - v(padn)) / @ip[dc]
echo "rdiff_ohm = $&rdiff"
.endc
.end
