* pad zaps on a stand-in of the slice: the pad and secondary diodes as the kit's 2 kV ESD diode scaled by perimeter, HBTs without self-heating

.lib cornerDIO.lib dio_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 25
* make review runs the decks from build/review
.include ../../schematic/bovra_clamp_bus.spice
.include ../../schematic/bovra_clamp_hv.spice
.include ../../schematic/bovra_termination.spice

* Diode sizes are in kit 2 kV diodes (perimeter over 58.08 um): Dp and Dn
* 1.0069 are the pad pair's 28.6 um strips. ret 1 returns the secondary
* clamp's upper diodes to iovdd, 0 to esd. lresd is the length of one
* R_ESD segment of two (w 10 um).
.param mdp = 1.0069
.param mup = 0.301 mlo = 0.125 mser = 0.749
.param ret = 1
.param lresd = 5.4
.param pol = 1
.param g_iovss = 1 g_iovdd = 0 g_padn = 0
.param ilim = 3.5m

* ZAP
* 2 kV behind 1.5 kohm, 10 ns rise, 150 ns decay, as the clamp benches
bzap zap 0 v = pol * (time < 10n ? 2000 * time / 10n : 2000 * exp(-(time - 10n) / 150n))
rhbm zap padp 1.5k
rgiovss iovss 0 {1m + 1g * (1 - g_iovss)}
rgiovdd iovdd 0 {1m + 1g * (1 - g_iovdd)}
rgpadn padn 0 {1m + 1g * (1 - g_padn)}
rgvdd vdd 0 1g
rgvss vss 0 1g

* PAD DIODES, CLAMPS, TERMINATION AND R_ESD
xdpp esd padp iovss diodevdd_2kv m = {mdp}
xdnp iovss padp iovss diodevss_2kv m = {mdp}
xdpn esd padn iovss diodevdd_2kv m = {mdp}
xdnn iovss padn iovss diodevss_2kv m = {mdp}
xd1 esd iovdd iovss diodevdd_2kv m = 1.0069
xbus iovdd iovss vdd vss esd bovra_clamp_bus
xhv iovdd iovss vdd vss bovra_clamp_hv
xterm iovdd iovss vdd vss esd vcm padp padn inp inn bovra_termination
vresdp padp resdp 0
xresdp1 resdp resdpm iovss rppd w = 10u l = {lresd * 1u}
xresdp2 resdpm inp iovss rppd w = 10u l = {lresd * 1u}
xresdn1 padn resdnm iovss rppd w = 10u l = {lresd * 1u}
xresdn2 resdnm inn iovss rppd w = 10u l = {lresd * 1u}

* SECONDARY CLAMP
rretp_esd upp esd {1m + 1g * ret}
rretp_io upp iovdd {1m + 1g * (1 - ret)}
rretn_esd upn esd {1m + 1g * ret}
rretn_io upn iovdd {1m + 1g * (1 - ret)}
xupp upp inp iovss diodevdd_2kv m = {mup}
xupn upn inn iovss diodevdd_2kv m = {mup}
xlop iovss inp iovss diodevss_2kv m = {mlo}
xlon iovss inn iovss diodevss_2kv m = {mlo}
xs1 s1 inp iovss diodevdd_2kv m = {mser}
xs2 inn s1 iovss diodevdd_2kv m = {mser}
xs3 s2 inn iovss diodevdd_2kv m = {mser}
xs4 inp s2 iovss diodevdd_2kv m = {mser}

* BIAS CELL AND BUFFER
* Stand-ins of bovra_cml_bias and bovra_cml_buffer with every npn13G2 at selft = 0.
xrr iovdd bias iovss rppd w = 0.5u l = 10.1u
vqrc bias qrc 0
xqr qrc bias er iovss npn13G2 Nx = 1 selft = 0
xrer er iovss iovss rppd w = 0.5u l = 8.2u
xrt iovdd vcm iovss rppd w = 1u l = 13.5u
xrb vcm iovss iovss rppd w = 1u l = 63u
vq1c outn q1c 0
vq1b inp q1b 0
xq1 q1c q1b tail iovss npn13G2 Nx = 2 selft = 0
vq2c outp q2c 0
vq2b inn q2b 0
xq2 q2c q2b tail iovss npn13G2 Nx = 2 selft = 0
xrl1 iovdd outn iovss rppd w = 2u l = 0.96u
xrl2 iovdd outp iovss rppd w = 2u l = 0.96u
vq3c tail q3c 0
xq3 q3c bias e3 iovss npn13G2 Nx = 8 selft = 0
xre e3 iovss iovss rppd w = 4u l = 8.2u

* HBT CURRENT MONITOR
* largest terminal current per emitter over the limit ilim; a zap stops above 1,
* so a stopped zap reports a current just past the limit
bpeak hbtpeak 0 v = max(max(abs(i(vq1c)), abs(i(vq1b))) / 2, max(max(abs(i(vq2c)), abs(i(vq2b))) / 2, max(abs(i(vq3c)) / 8, abs(i(vqrc)))))
rpeak hbtpeak 0 1
bhbt hbt 0 v = v(hbtpeak) / ilim
rhbt hbt 0 1

.control
set num_threads = 1
option noinit
* design points: upper return, R_ESD segment length, pad diode size and
* secondary diode sizes; point 3 is the cell as drawn, point 6 the same
* with no stop, to show that every zap runs its 300 ns, and point 7 the
* same with R_ESD at about 200 ohm
foreach point 1 2 3 4 5 6 7
  alterparam mdp = 1.0069
  alterparam mup = 0.301
  alterparam mlo = 0.125
  alterparam mser = 0.749
  alterparam ret = 1
  alterparam lresd = 5.4
  alterparam ilim = 3.5m
  if $point = 1
    alterparam ret = 0
    alterparam lresd = 1.8
  end
  if $point = 2
    alterparam lresd = 1.8
  end
  if $point = 4
    alterparam mdp = 2
  end
  if $point = 6
    alterparam ilim = 1
  end
  if $point = 7
    alterparam lresd = 3.6
  end
  if $point = 5
    alterparam mup = 0.504
    alterparam mlo = 0.349
    alterparam mser = 0.849
  end
  let hbt_worst = 0
  let rbe_worst = 0
  let tap_worst = 0
  let pad_worst = 0
  let resd_worst = 0
  let ran_all = 1
  let stopped = 0
  foreach target 1 2 3
    foreach sign 1 -1
      alterparam g_iovss = 0
      alterparam g_iovdd = 0
      alterparam g_padn = 0
      if $target = 1
        alterparam g_iovss = 1
      end
      if $target = 2
        alterparam g_iovdd = 1
      end
      if $target = 3
        alterparam g_padn = 1
      end
      alterparam pol = $sign
      reset
      stop when v(hbt) > 1
      tran 0.5n 300n
      let end_time = time[length(time) - 1]
      if end_time < 299.9n
        let ran_all = 0
        let stopped = stopped + 1
      end
      let hbt_peak = vecmax(v(hbtpeak)) * 1000
      let rbe_peak = vecmax(max(v(tail) - v(inp), v(tail) - v(inn)))
      let tap_peak = vecmax(abs(v(vcm) - v(iovss)))
      let pad_peak = vecmax(abs(v(padp)))
      let resd_peak = vecmax(abs(i(vresdp))) * 1000
      let hbt_worst = max(hbt_worst, hbt_peak)
      let rbe_worst = max(rbe_worst, rbe_peak)
      let tap_worst = max(tap_worst, tap_peak)
      let pad_worst = max(pad_worst, pad_peak)
      let resd_worst = max(resd_worst, resd_peak)
      destroy all
      delete all
    end
  end
  echo "design_point = $point"
  echo "completed = $&ran_all"
  echo "stopped_on_hbt_current = $&stopped"
  echo "i_hbt_ma = $&hbt_worst"
  echo "vbe_reverse_v = $&rbe_worst"
  echo "v_tap_v = $&tap_worst"
  echo "v_pad_v = $&pad_worst"
  echo "i_resd_ma = $&resd_worst"
end
.endc
.end
