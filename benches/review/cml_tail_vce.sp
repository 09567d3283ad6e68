* CML input pair at iovdd 3.6 V and 125 C: Vce of the tail and of each pair transistor over the input swing

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.temp 125

viovdd iovdd 0 3.6

* INPUT
vcm cm 0 3.1
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* PAIR AND LOADS
xloadp iovdd outn 0 rppd w = 4u l = 1.39u
xloadn iovdd outp 0 rppd w = 4u l = 1.39u
xpairp outn inp tail 0 npn13G2 Nx = 2
xpairn outp inn tail 0 npn13G2 Nx = 2

* TAIL
* Stand-in bias: ideal 4 mA into a diode-connected npn13G2 with the same degeneration as the tail.
vtail tail tailc 0
xtail tailc bias deg 0 npn13G2 Nx = 2
xdeg deg 0 0 rppd w = 2u l = 1.49u
iref iovdd bias 4m
xref bias bias degref 0 npn13G2 Nx = 2
xdegref degref 0 0 rppd w = 2u l = 1.49u

.control
set num_threads = 1
set peaks = ( 0.1 0.6 )
set tags = ( vid200 vid1200 )

foreach n 1 2
  dc vdiff -$peaks[$n] $peaks[$n] 2m
  let vce_tail = v(tail) - v(deg)
  let vce_p = v(outn) - v(tail)
  let vce_n = v(outp) - v(tail)
  meas dc i_tail_$tags[$n] find i(vtail) when v(diff) = 0
  meas dc v_deg_$tags[$n] find v(deg) when v(diff) = 0
  meas dc outp_max_$tags[$n] max v(outp)
  meas dc outp_min_$tags[$n] min v(outp)
  meas dc vce_tail_max_$tags[$n] max vce_tail
  meas dc vce_pair_p_max_$tags[$n] max vce_p
  meas dc vce_pair_n_max_$tags[$n] max vce_n
end
.endc
.end
