* positive pad zap with iovdd grounded and iovss floating: current into the input HBT base-collector junction

.lib cornerDIO.lib dio_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 25

.param fix = 0      ; 0: upper secondary diode to esd, 1: to iovdd
.param mdp = 1      ; Dp size in kit 2 kV diodes
.param mbody = 30   ; hv clamp body diode size in kit 2 kV diodes

* ZAP SOURCE
* Swept in DC to its 1.33 A peak. The transient stops converging inside the npn13G2 model once
* its base-collector junction carries about 50 mA, and no time constant here comes near 10 ns.
izap 0 padp 0

* SUPPLIES
viovdd iovdd 0 0
rfloat iovss 0 1g

* PAD DIODES AND CLAMPS
* Stand-ins: kit ESD diode model for Dp, Dn, D1 and the hv clamp body diode, ideal 6 V bus clamp.
dp padp esd diodevdd_mod area = {35 * mdp} pj = {58.08 * mdp}
dn iovss padp diodevss_mod area = 35 pj = 58.08
d1 iovdd esd diodevdd_mod area = 35 pj = 58.08
bbus esd iovss i = ln(1 + exp((v(esd, iovss) - 6) / 10m))
dbody iovss iovdd diodevss_mod area = {35 * mbody} pj = {58.08 * mbody}

* R_ESD AND SECONDARY CLAMP
* Stand-ins: kit ESD model at the size of the kit's own secondary protection diodes,
* because the antenna models carry only microamps.
xresd padp inp iovss rppd w = 4u l = 1.27u
dup inp top diodevdd_mod area = 3.19 pj = 11.24
vup top upper 0
dlo iovss inp diodevss_mod area = 1.98 pj = 7.48
rtop_esd upper esd {1m + 1g * fix}
rtop_iovdd upper iovdd {1m + 1g * (1 - fix)}

* INPUT HBT, LOAD AND TAIL
* Self-heating is off because the HBT thermal node runs away at these currents and stops the run.
* Stand-in tail with its base at iovss, as the bias cell is unpowered.
vbase inp base 0
xq1 coll base emit iovss npn13G2 Nx = 2 selft = 0
vcoll coll load 0
xload load iovdd iovss rppd w = 4u l = 0.655u
xtail emit iovss deg iovss npn13G2 Nx = 2 selft = 0
xdeg deg iovss iovss rppd w = 1u l = 1u

.save all @dn[id]

.control
set num_threads = 1
foreach size 1 30
  foreach route 0 1
    alterparam mdp = $size
    alterparam fix = $route
    reset
    dc izap 0 1.33 10m
    echo "dp_size = $size"
    echo "return_to_iovdd = $route"
    meas dc i_bc find i(vcoll) at = 1.33
    meas dc i_base find i(vbase) at = 1.33
    meas dc i_upper_diode find i(vup) at = 1.33
    meas dc i_dn find @dn[id] at = 1.33
    meas dc v_pad find v(padp) at = 1.33
    meas dc v_esd find v(esd) at = 1.33
    meas dc v_iovss find v(iovss) at = 1.33
    meas dc v_inp find v(inp) at = 1.33
    meas dc v_coll find v(coll) at = 1.33
    meas dc v_emit find v(emit) at = 1.33
  end
end
.endc
.end
