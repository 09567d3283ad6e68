* positive pad zap to iovss: centre tap rise and reverse Vbe of the vcm emitter follower

.lib cornerDIO.lib dio_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 25

* ZAP SOURCE
bzap 0 padp i = 1.33 * (time < 10n ? time / 10n : exp(-(time - 10n) / 150n))

* SUPPLIES
* iovss is the zap return. iovdd and the follower base stay at 3.3 V, which is the stiffest bias the follower can have.
vgnd iovss 0 0
viovdd iovdd 0 3.3
vbias base 0 3.3

* PAD DIODES AND BUS CLAMP
* Stand-ins: kit ESD diode model, Dp at 30 kit 2 kV diodes so the pad peaks near 7 V, ideal 6 V bus clamp.
dpp padp esd diodevdd_mod area = 1050 pj = 1742
dpn padn esd diodevdd_mod area = 1050 pj = 1742
dnp iovss padp diodevss_mod area = 35 pj = 58.08
dnn iovss padn diodevss_mod area = 35 pj = 58.08
d1 iovdd esd diodevdd_mod area = 35 pj = 58.08
bbus esd iovss i = ln(1 + exp((v(esd, iovss) - 6) / 10m))

* TERMINATION
* Stand-in: ideal 8 pF in place of the sg13_hv_nmos gate capacitor.
xtermp padp vcm iovss rppd w = 4u l = 0.5u
xtermn padn vcm iovss rppd w = 4u l = 0.5u
cvcm vcm iovss 8p

* VCM FOLLOWER
* Stand-in: ideal 300 uA emitter load.
xfollow iovdd base vcm iovss npn13G2 Nx = 1
iload vcm iovss 300u

.control
set num_threads = 1
tran 0.02n 200n
let vbe_reverse = v(vcm) - v(base)
let lag = v(padp) - v(vcm)
let slope = deriv(v(vcm)) / 1e9
meas tran v_vcm_start find v(vcm) at = 0
meas tran v_pad_peak max v(padp)
meas tran v_vcm_peak max v(vcm)
meas tran t_vcm_peak when v(vcm) = v_vcm_peak
meas tran t_vcm_above_base when v(vcm) = 3.3 rise = 1
meas tran t_vcm_5v when v(vcm) = 5 rise = 1
meas tran slope_vcm_v_per_ns max slope
meas tran lag_pad_vcm_max max lag
meas tran vbe_reverse_peak max vbe_reverse
meas tran t_vbe_reverse_over_1v6 when vbe_reverse = 1.6 rise = 1
meas tran vbe_reverse_end find vbe_reverse at = 200n
.endc
.end
