* a deck as signoff writes it
.include cells.spice
.subckt bench_part a b
xpart a b a b sg13_lv_nmos w=1u l=0.13u
.ends bench_part
xdut vcc 0 cell
xfinger vcc 0 vcc 0 sg13_lv_nmos w=1u l=0.13u
vsup vcc 0 3.3
.control
set filetype=ascii
op
write soa_op.raw
xnot a control line
.endc
.end
