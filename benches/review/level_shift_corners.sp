* two stacked npn13G2 emitter followers from iovdd - 0.2 V: output level and Vbe per stage

.lib cornerHBT.lib hbt_typ

viovdd iovdd 0 3.3
vin iovdd in 0.2

* FOLLOWERS
* Stand-ins: ideal 300 uA emitter loads.
xstage1 iovdd in mid 0 npn13G2 Nx = 1
iload1 mid 0 300u
xstage2 iovdd mid out 0 npn13G2 Nx = 1
iload2 out 0 300u

.control
set num_threads = 1

* RUNS
* The HBT corner is set through the DC parameters of the hbt_typ, hbt_wcs and hbt_bcs sections of cornerHBT.lib.
set tags = ( wcs_3v0_125c bcs_3v6_m40c bcs_3v6_125c typ_3v0_m40c wcs_3v0_m40c )
set supplies = ( 3.0 3.6 3.6 3.0 3.0 )
set temps = ( 125 -40 125 -40 -40 )
set is = ( 0.74 1.26 1.26 1.0 0.74 )
set ibei = ( 1.33 0.67 0.67 1.0 1.33 )
set re = ( 1.27 0.73 0.73 1.0 1.27 )
set rcx = ( 1.21 0.79 0.79 1.0 1.21 )
set rbx = ( 1.12 0.88 0.88 1.0 1.12 )

foreach n 1 2 3 4 5
  alterparam vbic_is = $is[$n]
  alterparam vbic_ibei = $ibei[$n]
  alterparam vbic_re = $re[$n]
  alterparam vbic_rcx = $rcx[$n]
  alterparam vbic_rbx = $rbx[$n]
  reset
  alter viovdd = $supplies[$n]
  set temp = $temps[$n]
  op
  let vbe1 = v(in) - v(mid)
  let vbe2 = v(mid) - v(out)
  echo "v_in_$tags[$n] = $&v(in)"
  echo "v_out_$tags[$n] = $&v(out)"
  echo "vbe1_$tags[$n] = $&vbe1"
  echo "vbe2_$tags[$n] = $&vbe2"
end
.endc
.end
