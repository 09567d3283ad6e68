# Bovra datasheet

Bovra cells are 180 um deep pad-ring cells that abut the kit's sg13g2_io. The rails and tracks they share are described in the ring geometry note. Figures below come from `signoff run signoff/bovra.toml` on 2026-12-20 on the extracted netlists, at the corners of the specification (tt 1.2 V, 3.3 V, 25 C; ss 1.08 V, 3.0 V, 125 C; ff 1.32 V, 3.6 V, -40 C; ffhot 1.32 V, 3.6 V, 125 C).

## bovra_termination

A 100 ohm differential termination for the pad pair, with its centre tap on the vcm track and decoupled to iovss. It sits between bovra_pad_pair and bovra_secondary_clamp, ahead of R_ESD.

Each leg, padp to vcm and padn to vcm, is a chain of four rppd segments, w 16.6 um and l 0.5 um, standing upright under the tracks. At the least length the contact heads carry about a third of the resistance, and their temperature and corner behaviour runs against the body's, which narrows the spread over corners to about 13%. The four segments give the legs enough area for 2% balance under mismatch. The padn leg is the mirror of the padp leg about the cell centre, and the two centre-tap heads face each other across the middle under one Metal2 plate.

The centre tap is decoupled by ten rows of sg13_hv_nmos gate (four fingers of 10 um by 3 um each, 1200 um2 in all) under the iovss and iovdd rails, with drain, source and bulk on iovss. Every row sits between ptap rows, which are the cell's only substrate ties and are strapped to iovss on Metal2. Hand check of the decoupling: the model's thick oxide is 7.43 nm, so Cox is 4.65 fF/um2 and 1200 um2 gives 5.58 pF, against 5.61 pF simulated at tt.

The pad via stacks run 4.9 um along their tracks, with two TopVia2, five TopVia1 and 36 cuts on each of Via2 to Via4, and land on a Metal2 sheet that covers the whole leg. The rc extraction still puts 5.3 ohm of wiring in series with the legs at tt (101.7 ohm against 96.4 ohm from `signoff sim signoff/bovra.toml termination --schematic`), and the legs are sized for it, so the cell is signed off with wire resistance extracted.

| port | layer | function |
|---|---|---|
| padp, padn | TopMetal2 track | pad nodes, from bovra_pad_pair |
| vcm | TopMetal2 track | centre tap, to bovra_cml_bias |
| inp, inn | TopMetal2 track | protected nodes, passing through |
| esd | TopMetal2, two tracks | ESD bus, passing through |
| iovss (and the shield track) | rails, TopMetal2 | ground, substrate, decoupling |
| iovdd, vdd, vss | rails | passing through |

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| rdiff_ohm | 101.7 | 106.6 | 96.7 | 93.8 | 90 to 110 |
| c_tap_pf | 5.61 | 5.36 | 5.86 | 5.80 | at least 3.2 (own row) |
| balance_pct, worst of 30 mismatch samples | 0.93 | | | | at most 2 |

Without mismatch the legs differ by 0.24% at tt, from the wiring of the two pad stacks. The cell is 20 um wide and 3600 um2, two thirds of the 30 um the plan first allowed. The extracted wiring is 26.5 fF on each of padp and padn and 441 fF on the whole cell.

During a positive pad zap, vcm follows the pad through one leg. In the second review's stand-in (R2-2, `make review`) vcm reached 7.07 V within 0.4 ns, and the decoupling gate oxide sees that voltage. pad_zap, which is not built yet, must hold the termination and the bias cell inside the zapped circuit and judge this gate against its transient limit.

## Rules for parts not built yet

These come from the second review of the plan (R2-1 to R2-5 in the design review). Each stands on the pending list until its part is built.

### pad_zap

Zaps of both signs from each pad to iovss, to iovdd, and pad to pad, with the supplies floating. The zapped circuit holds bovra_pad_pair, bovra_termination, bovra_secondary_clamp, bovra_cml_bias and bovra_cml_buffer. The HBT junctions are judged on current as well as voltage, because a forward junction passes a voltage limit at any current. In the R2-1 stand-in a positive pad-to-iovdd zap put 34.6 mA to 63.8 mA into the input HBT's base-collector junction.

### bovra_secondary_clamp

Where its upper diodes return (esd or iovdd) is settled with the pad-to-iovdd zap. In the R2-1 stand-in a return to iovdd cut the base-collector current only by a third, so the return alone is not the fix.

### bovra_cml_bias

A series rppd and a small clamp sit between vcm and every HBT of the cell, so that a pad zap that reaches vcm does not reverse-bias or overdrive them.

### cml_buffer, cml_to_cmos and demo_link benches

Within each process corner the benches also step iovdd (3.0 and 3.6 V), vdd (1.08 and 1.32 V) and temperature (-40 and 125 C) on their own and report the worst figure. Rate, duty and SOA are measured at both 200 mV and 1200 mV peak-to-peak differential at the pads, and each HBT's Vce is budgeted on its own.

### Maximum-rate method

The output is sampled at the eye centre and every bit is compared with the sent PRBS7 pattern after a fixed latency. Any wrong bit fails that rate, whatever the eye shows. Its tests include a dropped-pulse case.
