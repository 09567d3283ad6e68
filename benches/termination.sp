* termination: differential resistance, centre-tap balance and decoupling of bovra_termination

.param idiff = 1m
.param vcommon = {vddio - 0.65}

xdut iovdd iovss vdd vss esd vcm padp padn inp inn bovra_termination

* SUPPLIES AND TRACKS
vio iovdd 0 {vddio}
vgnd iovss 0 0
vcore vdd 0 {vdd}
vcoregnd vss 0 0
vesd esd 0 {vddio - 0.7}
vinp inp 0 {vcommon}
vinn inn 0 {vcommon}

* CENTRE TAP HELD AT THE COMMON MODE, PADS FED A DIFFERENTIAL CURRENT
vtap vcm 0 dc {vcommon} ac 1
ip 0 padp {idiff}
in padn 0 {idiff}

.control
set filetype=ascii
op
write soa_op.raw
let rp = (v(padp) - v(vcm)) / @ip[dc]
let rn = (v(vcm) - v(padn)) / @in[dc]
let rdiff = rp + rn
let balance = 100 * abs(rp - rn) / (rdiff / 2)
echo "rdiff_ohm = $&rdiff"
echo "balance_pct = $&balance"

* centre-tap capacitance at 100 MHz, where the tap current is almost all displacement
ac lin 1 100meg 100meg
let ctap = abs(imag(i(vtap))) / (2 * pi * 100e6)
let ctap_pf = ctap * 1e12
echo "c_tap_pf = $&ctap_pf"
.endc
.end
