# Bovra datasheet

Bovra cells are 180 um deep pad-ring cells that abut the kit's sg13g2_io. The rails and tracks they share are described in the ring geometry note. Figures below come from `signoff run signoff/bovra.toml` in the CI run of commit 8d430e2 (2026-12-20) on the extracted netlists, unless a paragraph names another run, at the corners of the specification (tt 1.2 V, 3.3 V, 25 C; ss 1.08 V, 3.0 V, 125 C; ff 1.32 V, 3.6 V, -40 C; ffhot 1.32 V, 3.6 V, 125 C). The cells are specified with both supplies up. vdd must be up whenever iovdd is: with iovdd up and vdd at 0, the converter's sg13_lv gates on its shifted nodes exceed their 1.32 V rating.

## bovra_termination

A 100 ohm differential termination for the pad pair, with its centre tap on the vcm track and decoupled to iovss. It sits between bovra_pad_pair and bovra_secondary_clamp, ahead of R_ESD.

Each leg, padp to vcm and padn to vcm, is a chain of four rppd segments, w 23.4 um and l 0.5 um, standing upright under the tracks. The legs are sized for the whole path that the line sees, from the slice's pads through the pad pair's wiring to the centre tap (below). At the least length the contact heads carry about a third of the resistance, and their temperature and corner behaviour runs against the body's, which narrows the spread over corners to about 13%. The four segments give the legs enough area for 2% balance under mismatch. The padn leg is the mirror of the padp leg about the cell centre, and the two centre-tap heads face each other across the middle under one Metal2 plate.

The centre tap is decoupled by ten rows of sg13_hv_nmos gate (four fingers of 10 um by 3 um each, 1200 um2 in all) under the iovss and iovdd rails, with drain, source and bulk on iovss. Every row sits between ptap rows, which are the cell's only substrate ties and are strapped to iovss on Metal2. Hand check of the decoupling: the model's thick oxide is 7.43 nm, so Cox is 4.65 fF/um2 and 1200 um2 gives 5.58 pF, against 5.63 pF simulated at tt.

The pad via stacks run 4.9 um along their tracks, with two TopVia2, five TopVia1 and 36 cuts on each of Via2 to Via4, and land on a Metal2 sheet over the leg. The shield's Metal2 line to iovss crosses the padp side at y 165.5, so above y 164.6 each sheet narrows to a strip over the leg's outer head, and the padn sheet mirrors it. The rc extraction puts 4.7 ohm of wiring in series with the legs at tt (73.1 ohm against 68.4 ohm from `signoff sim signoff/bovra.toml termination --schematic`), so the cell is signed off with wire resistance extracted. Hand check of the legs: with the kit's 260 ohm a square and 35 ohm um at each head (SG13G2 Process Specification, section 2.8), a segment is (260 x 0.5 + 2 x 35) / 23.4 = 8.55 ohm, and the eight segments 68.4 ohm, as the schematic reads at tt.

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
| slice_termination rdiff_ohm, at the slice's pads | 101.2 | 104.6 | 97.7 | 95.6 | 90 to 110 (termination_resistance) |
| termination rdiff_ohm, the cell alone at its track ports | 73.1 | 76.6 | 69.6 | 67.5 | no row |
| termination c_tap_pf | 5.63 | 5.38 | 5.88 | 5.82 | at least 3.2 (own row) |
| termination balance_pct, worst of 30 mismatch samples | 0.82 | | | | at most 2 |

The figures come from `signoff sim signoff/bovra.toml termination slice_termination` on commit fca2e9f.

The line lands on the pads of the slice array, so termination_resistance is read there. slice_termination reads the slice array's rc netlist with its supplies at the corner, drives 1 mA into padp and out of padn at the pad ports, and leaves every other port open, so vcm comes from bovra_cml_bias. The pad pair's wiring adds 14.0 ohm a leg at tt (101.2 against 73.1 ohm), most of it the Metal1 column from each pad to its track (bovra_pad_pair), and 14.0 to 14.1 ohm at the other corners. The legs are sized for that wiring: 68.4 ohm on the schematic at tt, which puts the four corners at the pads about the window's centre. The cell alone reads 67.5 to 76.6 ohm and has no row of its own. In the same runs, the slice's SOA margin at that operating point, over every device of the slice, is 0.118, 0.243, 0.004 and 0.013 V. The converter's output NMOS sets it at every corner, with out high and its drain at vdd, which is the 1.32 V limit itself at ff and ffhot.

Without mismatch the legs differ by 0.25% at tt, from the wiring of the two pad stacks. The cell is 20 um wide and 3600 um2, two thirds of the 30 um the plan first allowed. The extracted wiring is 31.9 fF on padp, 31.7 fF on padn and 467 fF on the whole cell.

During a positive pad zap, vcm follows the pad through one leg, and the decoupling gate oxide sees that voltage: pad_zap reads 8.9 to 9.7 V on it against 6.0 V (Pad zaps).

## bovra_clamp_lv

The 1.2 V rail clamp, vdd to vss, placed near the slice beside the kit's supply pads. It follows Fig. 11 of the ESD paper on mixed-voltage I/O (section IV.D) in its MOS form: an RC detector, a driver, a keeper and a multi-finger NMOS clamp. It is drawn by the clamp generator (layout/clamp.rb), which takes the device family, the clamp core's form and fingers, the detector's R and C, the order of the support block and the rails as parameters; bovra_clamp_hv and bovra_clamp_bus come from it too. The generator lands the strap from the driver on the core's gate bar, as near the cell's centre as the bar allows, and stops with a message naming the parameter wherever it cannot (a bar shorter than the strap, a strap that would cross the fingers or another support part, or come too near a line or tie). tests/test_clamp_layout.py draws the three cells and variants of them (the bus clamp with one and three blocks, the hv clamp with 20 fingers, a 30 um band form) and checks that the strap's Metal1 covers every gate contact of the core. Substrate ties run in strips along both sides. Where the detector capacitor or the keeper lies more than 19.5 um from both strips, as in the 60 um bus clamp, the generator puts a tie under the part's iovss source bar, between the part and the source line. It stops with a message where that bar is on another net or leaves no room. Two limits of the column form are not handled yet and matter for the clamp study. With one block there is no tie column, so in the one-block bus clamp the core from x 21.1 to 27.7 um lies more than 20 um from a substrate tie. The stand-in rules report it as LU.b (tests/test_clamp_layout.py, a listed miss). The core's fit check also lets a core end within about 3.66 um of the right side, where its last strip's Metal2 would meet the source line.

- Clamp device: sg13_lv_nmos, L 0.13 um, 120 fingers of 8.5 um (1020 um). The fingers lie along x in two bands, one under each clamped rail, with two columns to a band and one poly gate bar between them. Each source and drain row rises on its own via stack: in the lower band the sources go straight into the vss Metal3 rail and the drains through Metal3 islands into the vdd Metal4 rail, and the upper band the other way round. The islands are holes in the Metal3 rail that run along x, so the rail still carries current along the ring.
- Detector: sixteen rppd segments, w 0.5 um and l 42 um, in a meander (about 350 kohm at tt), from vdd to det; five rows of sg13_hv_nmos gate, 4 fingers of 12 um by 2.5 um each (600 um2, 2.79 pF by hand), from det to vss. Both lie under the iovss and iovdd rails, as DR-11 asks.
- Driver: sg13_lv_pmos, 2 fingers of 4 um, from vdd to the clamp gate trig, gate on det. Keeper: sg13_lv_nmos, 1 um by 0.5 um, from trig to vss, gate on det.
- Substrate ties on iovss only: ptap strips along both sides of the lower part and a ptap row below each band. No tie comes nearer the cell's sides than 0.8 um, because the guard rings of the kit's I/O cells reach up to 0.5 um into a neighbour with NWell and pSD.

The width is set between two rows. The overshoot at ss needs width, and the leakage at ffhot allows at most about 1.15 mm of 8.5 um fingers. Narrow fingers leak less per um at ff 125 C (12.3 nA/um at 8 um against 16.4 nA/um at 17 um, one finger at 1.32 V) for almost the same on-current, so the clamp uses two short columns rather than one long one.

| port | layer | function |
|---|---|---|
| vdd | rails | clamped rail |
| vss | rails | clamp ground |
| iovss | rails | substrate ties |
| iovdd | rails | passing through |

Figures from `signoff run signoff/bovra.toml` on the extracted netlist (rc):

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| clamp_lv_esd i_clamp_ma | 205.5 | 198.3 | 210.3 | 211.1 | at least 100 |
| clamp_lv_esd i_drive_ma | 0.234 | 0.208 | 0.255 | 0.189 | reported only |
| clamp_lv_power trigger_1ms_v | 0.028 | 0.013 | 0.040 | 0.019 | at most 0.2 |
| clamp_lv_power trigger_10us_v | 0.103 | 0.079 | 0.108 | 0.067 | at most 0.2 |
| clamp_lv_hbm v_peak_v | 2.20 | 2.77 | 1.89 | 2.17 | at most 3.0 |
| clamp_lv_hbm on_time_ns | 963 | 969 | 962 | 1008 | at least 400 |
| clamp_lv_leak i_leak_na | 53.8 | 408 | 15.0 | 13,040 | 100, 2000, 50, 15,000 |

The cell is 20 um wide, 3600 um2, which meets the stretch row (a quarter of the kit's IOPadVdd). The extracted wiring is 924 fF over the whole cell.

Bench conditions. clamp_lv_esd ramps a source from 0 to 3.0 V in 10 ns through 10 ohm onto vdd, with vss, iovss and iovdd at 0 and no supply, as in section IV.B and Fig. 8 of the ESD paper. Its figures are read from zero-volt sources that benches/clamp_esd.py puts in series with the clamp fingers' drains and the driver's drain in a flat copy of the extracted netlist, since an extracted netlist names its devices by number. clamp_lv_power ramps vdd from 0 in 1 ms and in 10 us and reports the highest voltage on trig, as in Fig. 7. clamp_lv_hbm drives vdd from a 2 kV waveform behind 1.5 kohm (1.33 A short-circuit peak, 10 ns linear rise, 150 ns decay) with vss grounded and nothing powered; on_time_ns is the time trig stays above one finger's saturation threshold at the corner (the gate voltage at 100 nA x W/L with the corner's vdd on the drain). clamp_lv_leak holds vdd at the corner's value and reads its current.

The driver's peak current into the clamp gate is the figure that stands for the paper's substrate-trigger current. The paper's detector drives more than 30 mA into the SCR's trigger node (section IV.B, Fig. 8); ours drives 0.19 to 0.26 mA, since it only has to charge the clamp's gate as fast as the 10 ns ramp rises.

Hand checks, in tests/test_clamp_hand.py on the schematic: the detector's time constant for a 50 mV step on vdd is 0.91 us at tt, against 0.97 us from the drawn 349 kohm of rppd bodies (260 ohm per square) and 2.79 pF of gate (600 um2 at 4.65 fF/um2). The clamp_lv_leak bench gives 13.05 uA at ffhot, against 12.86 uA from 1020 um times one 8.5 um finger's 12.61 nA/um. tests/test_clamp_esd.py compares the ammeter figures with the model's own drain currents on the schematic at tt (within 2%).

The planted fault detector_resistor_open (tests/faults/detector_resistor_open.patch) leaves the first rppd segment unjoined to vdd, in the generator and in the schematic. With det floating, the clamp gate follows vdd at power-up: clamp_lv_power reads 1.08 to 1.32 V on trig, and signoff reports the fault caught by clamp_lv_power_1ms.

## bovra_clamp_hv

The 3.3 V rail clamp, iovdd to iovss, drawn by the clamp generator in its column form with sg13_hv devices throughout.

- Clamp device: sg13_hv_nmos, L 0.45 um, 40 fingers of 52 um (2080 um). The fingers stand along y from under the lower iovss rail (y 37) to under the lower iovdd rail (y 89); each source strip takes Via2 into the iovss Metal3 rail over y 35 to 59.5, each drain strip into the iovdd Metal3 rail over y 66.5 to 91, and cuts join the rails' layers from Metal3 to TopMetal2 over the core. No rail has a hole. The gate bar runs across the top of the fingers.
- Detector: the lv clamp's, sixteen rppd segments of w 0.5 um and l 42 um from iovdd to det (about 350 kohm), with two rows of sg13_hv_nmos gate, 10 fingers of 12 um by 2.5 um (600 um2), from det to iovss. Driver: sg13_hv_pmos, 4 fingers of 4 um at L 0.45 um; keeper: sg13_hv_nmos, 1 um by 1 um. These sit above the core, driver first, on Metal2 lines that take Via2 into iovdd and iovss where those rails lie over them.
- Substrate ties on iovss along both sides, strapped only to the rail piece that takes the clamp's sources (y 34.5 to 60), so the cell does not join the iovss pieces on its own; the ring does that.

At 30 um the core would hold 28 fingers (1456 um), and the schematic alone already reaches 5.38 V at ss with 1560 um, so 40 um, the stretch width, is the least that keeps the wiring inside the 6.0 V row.

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| clamp_hv_esd i_clamp_ma | 380.8 | 350.0 | 401.9 | 376.3 | at least 100 |
| clamp_hv_esd i_drive_ma | 0.968 | 0.945 | 0.994 | 0.959 | reported only |
| clamp_hv_power trigger_1ms_v | 0.099 | 0.069 | 0.110 | 0.075 | at most 0.3 |
| clamp_hv_power trigger_10us_v | 0.174 | 0.145 | 0.184 | 0.138 | at most 0.3 |
| clamp_hv_hbm v_peak_v | 4.33 | 5.00 | 3.79 | 4.36 | at most 6.0 |
| clamp_hv_hbm on_time_ns | 999 | 1006 | 995 | 1023 | at least 400 |
| clamp_hv_leak i_leak_na | 0.111 | 10.5 | 0.013 | 217 | 5, 200, 5, 500 |

The cell is 40 um wide, 7200 um2, and meets the stretch row. The extracted wiring is 1017 fF. The clamp_hv_hbm deck uses no vdd, since the zap meets an unpowered part, and its two rows carry the specification's reason that says so. On this deck the on-time threshold is one finger's saturation threshold with vddio on the drain.

Hand checks, in tests/test_clamp_hand.py on the schematic as for the lv clamp: the detector's time constant is 0.95 us at tt against the same 0.97 us by hand, and clamp_hv_leak gives 217.6 nA at ffhot against 215.6 nA from 2080 um times one 52 um finger's 0.104 nA/um. tests/test_clamp_esd.py compares the ammeter figures of clamp_hv_esd with the model's drain currents at tt (within 2%).

## bovra_clamp_bus

The ESD bus clamp, esd to iovss, beside every pad pair (DR-3). It is the hv clamp's design with the drains on the esd track.

- Clamp device: sg13_hv_nmos, L 0.45 um, two blocks of 30 fingers of 37 um (2220 um) with a ptap column between them. The fingers stand from y 96 to 133 under the upper iovss rail; the sources take Via2 into its Metal3 over y 126.5 to 133.5, and the drains run up into a plate of Metal2 to TopMetal1 between the iovss rail and the vdd and vss rails (y 134.6 to 139.4), stacked into the lower esd track on TopMetal2. The gate bar runs along the bottom of the fingers.
- The plate's cuts stand in blocks of 5 um, 1 um apart. Magic's rc extraction takes one cut array as one contact, so a plate-long array joined the plate to the track at a single point; in blocks the extracted clamp conducts 348 mA at ss in place of 344 mA and clamp_bus_hbm peaks at 5.20 V in place of 5.37 V.
- Detector, driver and keeper as in bovra_clamp_hv, below the core in the lv order (resistor, capacitor, driver); the drain line runs up the left side into the plate.
- Substrate ties on iovss along both sides and between the blocks, strapped only to the upper iovss piece. The detector capacitor's right part and the keeper lie over 20 um from both side strips, so a strip beside each capacitor row and one beside the keeper run out on Metal1 to the right side's strip (LU.b).

The ties first joined all three iovss pieces inside the cell. The rc extraction then kept a single iovss port on Metal3, on the lowest piece (y 7 to 32.5), so the zap current had to cross the cell to reach it: 6.65 V at ss. With the ties strapped to the upper piece alone, that piece keeps a port of its own and the same core reads 5.37 V. In the ring, each piece runs on through the neighbouring cells.

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| clamp_bus_esd i_clamp_ma | 378.1 | 348.0 | 398.5 | 373.6 | at least 100 |
| clamp_bus_esd i_drive_ma | 0.990 | 0.965 | 1.017 | 0.977 | reported only |
| clamp_bus_power trigger_10us_v | 0.180 | 0.150 | 0.190 | 0.139 | at most 0.3 |
| clamp_bus_hbm v_peak_v | 4.41 | 5.17 | 3.97 | 4.45 | at most 6.0 |
| clamp_bus_hbm on_time_ns | 1001 | 1009 | 996 | 1024 | at least 400 |
| clamp_bus_leak i_leak_na | | | | 246 | at most 500, at ffhot |

The table is from `signoff sim signoff/bovra.toml` on the working tree of 2026-12-24, with the support tie strips drawn. The cell is 60 um wide, 10,800 um2; at 50 um the core would hold 48 fingers (1776 um). The extracted wiring is 1258 fF. clamp_bus_power charges the bus from iovdd through D1 of an extracted bovra_pad_pair, whose pads sit at 0 V; the power-up figures in the table are from that deck (before, a kit dpantenna of D1's planned size stood in, and the figures differed by under 2 mV). clamp_bus_leak holds the bus at vddio, the most it reaches in the slice. tests/test_clamp_hand.py gives the bus clamp's detector 0.95 us at tt, and clamp_bus_leak 246.0 nA at ffhot against 244.1 nA from 2220 um times one 37 um finger. clamp_bus_hbm runs with nothing powered, as clamp_hv_hbm does, and its rows carry the same reason.

## bovra_pad_pair

Two pads with their protection, after Fig. 1(b) of the ESD paper on mixed-voltage I/O (section II.A): for each pad Dp (dpantenna, pad to esd) and Dn (dantenna, iovss to pad), and R_ESD (rppd) from the pad's node to its protected node; one D1 (dpantenna, iovdd to esd) holds the bus one diode below iovdd after power-up. The cell sits between bovra_clamp_bus and bovra_termination.

- Pads at x = 40 and 120 um, on the kit's 80 um pitch. Each pin is Metal2 to TopMetal2 on the y = 0 edge (y 0 to 3), 40 um wide inside the 70 um bond pad that assembly adds; the kit's own pins are 70 um wide, and every um of the pin's stack adds to the pad's capacitance. The second pad is drawn as the first, 80 um to its right.
- Dp and Dn: strips of 28.6 um by 0.64 um side by side over the pin, Dp on the side nearer the bus clamp. Each has 58.48 um of junction perimeter, the kit's 2 kV diode's 58.08 um (diodevdd_2kv in the kit's ESD model file), on 18.3 um2 of area where that diode has 35 um2. Perimeter is the plan's sizing rule; area is pad capacitance: with strips of the kit diode's 1.26 um width the first layout read 180 fF a pad at tt. Each strip lies in a U-shaped tie, ptap for Dn and ntap in an NWell for Dp, that opens towards the pin, so the pad reaches the strip on Metal1 from below. Dn's tie is stacked into the lower iovss rail, Dp's into the esd strips.
- esd: Metal1 and Metal2 strips, each under the 30 um at which the kit asks for slits (Slt.c), rise from a band over the diodes to a plate of Metal2 to TopMetal1 between the iovss rail and the vdd and vss rails (y 134.6 to 139.4), stacked into the lower esd track. Bands of Via1 join the strips every 10 um, and the cuts stand in blocks of 5 um, as in bovra_clamp_bus.
- D1: the same strip standing upright under the lower iovdd rail piece (x 29.2, y 68 to 96.6) in a closed ntap ring, whose Metal1 joins the esd strips; its anode rises through the gap between two strips into the rail.
- Each pad's node runs up a 1.5 um Metal1 column at the pad's right (x 74 to 75.5 and 154 to 155.5) to its track's stack (padp or padn). The termination's current crosses that stack, so it reaches 6 um left of the column over R_ESD's first segment, with 42 cuts on each of Via1 to Via4, six TopVia1 and three TopVia2, and the rail holes around it are 1.5 um wider than the least space on Metal3 to Metal5, which saves 1.7 fF on padp. The column itself is 105 squares of Metal1, about 11.6 ohm at the extraction's 110 mohm a square, in series with each leg of the termination, and it runs under the rails, where only Metal1 and Metal2 are free. Each 1.5 um of extra width adds about 16 fF to the pad (a 3 um column read 95.6 fF of extracted wiring on padp against 80.0 fF, both with the earlier narrow stack), so the column stays 1.5 um wide within pad_capacitance, and the termination's legs are sized for it (bovra_termination). R_ESD is two rppd segments in series, w 10 um and l 5.4 um each (about 294 ohm), the first standing left of the column below the track stack with the pad's node on its lower head, the second over the column above the stack with the input on its upper head; the input track's stack (inp or inn) sits on top. These four tracks start at their stacks and run to the right edge, so no pad carries a track to the left of its own stack (DR-9).
- R_ESD was about 100 ohm (one segment of l 3.6 um) in the first release. The zap study (Pad zaps, below) set it together with the secondary clamp's diodes. At 100 ohm the input HBT passes its current limit in a positive pad-to-iovdd zap whatever the upper diodes' return, and with the diodes that the node capacitance allows, about 200 ohm still leaves 1.63 V of reverse Vbe on the input pair in a pad-to-pad zap at tt, against 1.6 V. R_ESD and the input node's capacitance form a pole that demo_link will judge; by hand, with about 100 fF on the node, it lies near 5 GHz.
- The substrate is tied to iovss only, by Dn's ties.

| port | layer | function |
|---|---|---|
| padp, padn | Metal2 to TopMetal2 pins on the y = 0 edge, and TopMetal2 tracks from the columns to the right edge | pad nodes, to bovra_termination |
| inp, inn | TopMetal2 tracks from the columns to the right edge | protected nodes, to bovra_secondary_clamp and the buffer |
| esd | TopMetal2, two tracks | ESD bus |
| iovss (and the shield track) | rails, TopMetal2 | ground, substrate, Dn |
| iovdd | rails | D1 |
| vdd, vss | rails | passing through |

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| pad_cap c_pad_ff, padp / padn | 141.8 / 131.5 | 144.9 / 134.6 | 139.9 / 129.6 | 144.5 / 134.3 | at most 150 |
| pad_leak i_leak_na, both pads | 0.277 | 1.45 | 0.055 | 2.07 | at most 50 |
| pad_esd_size perimeter_um | 58.48 | 58.48 | 58.48 | 58.48 | at least 58 |
| pad_path r_path_ohm, padp / padn | 0.900 / 0.912, one extraction | | | | at most 1.0 |

The figures in the table come from `signoff sim` of each bench on commit 5499dec. The cell is 160 um wide (the row's limit) and 28,800 um2, the area of two of the kit's 80 um pad cells. The extracted wiring is 83.2 fF on padp and 72.9 fF on padn (padp's track is 80 um longer), 18.5 fF and 6.3 fF on inp and inn, and 2739 fF on the whole cell, most of it on esd. The two R_ESD segments added 3.4 fF to each pad's capacitance at tt over the first release's one (136.1 and 126.4 fF then), from the rppd model's own capacitance on the longer bodies rather than from wiring.

Bench conditions. pad_cap puts a 1 V AC source on each pad in turn at the operating common mode, vddio - 0.65 V as in the termination bench, holds the other pad and both protected nodes there and esd at vddio - 0.7 V, and takes the capacitance from the current at 10 MHz, where the antenna models' series resistance does not yet hide the junctions (DR-6); each pad carries the bond-pad model. pad_leak holds both pads and protected nodes at the common mode and leaves esd to D1 and an extracted bovra_clamp_bus, as in the slice (esd settles at 2.84 V at tt); the figure is the magnitude of each pad source's current. pad_esd_size places the cell and benches/pad_esd_size.py reads its extracted netlist: the least 2 (w + l) of any dantenna or dpantenna with a terminal on a pad.

pad_path: benches/pad_path.py reads the rc netlist of the slice array bovra_slice, counts each Dp as a short, joins the esd terminals of the bus clamp's fingers, and drives 1 A into each pad's port. Magic's rc extraction stops with a segmentation fault on a flattened dantenna (seen on the pad pair alone, on the slice array, and on one bare dantenna PCell, flattened, while a flattened dpantenna extracts), so the array's rc netlist is the project's own: `make slice-rc` (bovra/slice_rc.py) extracts with resistance, through `signoff extract`, a copy of the array without its Dn strips, which lie on no path from a pad through Dp to the bus, and puts back the two Dn diodes that Magic's c extraction of the whole array finds, on their port nodes (iovss and padp or padn). signoff takes that netlist as the array's own extraction (`extracted`), matches it against the slice netlist in its pex check, and runs pad_path on it. The resistance is nominal, so the figure is the same at every corner. tests/test_pad_path.py checks the method on a netlist worked by hand (0.94 and 0.90 ohm). In runs of the method while the layout was drawn, splitting the plates' cut arrays into blocks of 5 um, in this cell and in bovra_clamp_bus, took padp's figure from 1.32 to 0.90 ohm: with one array along a whole plate, the extraction joined the plate to the track at a single point.

The bond-pad model. The kit's bond-pad model (sg13g2_bondpad.lib) is an empty placeholder: a subcircuit with parameters and no element, which adds 0 fF (DR-7). models/bovra_bondpad.lib is the project's own: the kit's bondpad PCell drawn by layout/bondpad.rb as a 70 um square of TopMetal2 with no stack, extracted by klayout-pex's 2.5D engine, 24.57 fF to the substrate, at every corner. `make bondpad` redraws and re-extracts it and compares it with the committed file; it needs klayout-pex (Python 3.12) and is not part of CI. The same square stacked from Metal3 to TopMetal2 extracts 100.1 fF, which would take each pad well past 150 fF, so assembly must use a TopMetal2 pad.

Hand checks. tests/test_bondpad.py: the parallel plate under the pad is 15.84 fF (4.1 eps0, 4900 um2, TopMetal2 11.23 um up); with the edge fringe of Yuan and Trick's fit (10.61 fF) it is 26.45 fF, 7% above the model. tests/test_pad_cap_hand.py at tt: the bond-pad model, the extracted wiring on the pad's net, each diode's junction from its extracted w and l with the kit's darea, dperim, dparea and dpperim coefficients at its bias, and the 3.2 fF that the kit's rppd card puts at R_ESD's pad end give 140.3 fF and 130.0 fF, against 141.8 fF and 131.5 fF from the bench on commit 5499dec (Dp and Dn together 29.3 fF). The first release's check left R_ESD out, taking it to be under 1 fF; its one segment put 2.4 fF at the pad.

The planted fault pad_diode_wrong_rail ties each Dp's cathode to iovss in layout and schematic. In a patched copy LVS still matched and `signoff sim` read 259 uA on pad_leak at tt, and signoff's faults check finds spec:pad_leakage failing.

## bovra_secondary_clamp

The clamp on the protected nodes, behind R_ESD: each of inp and inn has a diode to iovdd and one from iovss, and two diodes in series each way join inp and inn, so that a pad-to-pad zap cannot reach the input HBTs' base-emitter junctions (DR-2). It sits between bovra_termination and bovra_cml_bias, 10 um wide, and carries the esd, vcm, inp and inn tracks from edge to edge.

- Upper diodes XUPP and XUPN: dpantenna, 8.1 um by 0.64 um strips, from inp and inn to iovdd. They return to iovdd, not to esd. In a positive pad-to-iovdd zap with iovss floating, the bus sits a clamp voltage and a diode above iovdd, so a diode to esd carries almost nothing (about 1 uA in the second review's stand-in) and the input HBT's base-collector junction takes the current into iovdd (R2-1). A diode to iovdd holds inp about a diode above iovdd and takes the current past the junction.
- Lower diodes XLOP and XLON: dantenna, 3.0 um strips, from iovss to inp and inn. The pad pair's Dn carries the negative zaps, and in pad_zap the protected node falls no lower than -0.72 V in a negative zap to iovss, so these diodes are kept small.
- Series diodes XS1 to XS4: dpantenna, 21.1 um strips, each in its own well (XS1 inp to s1, XS2 s1 to inn, XS3 inn to s2, XS4 s2 to inp). Two in series stay off for the 1200 mV peak-to-peak differential input.
- Layout: two mirrored columns of upright strips, inp on the left and inn on the right. From the top, each column holds its upper diode in an iovdd well, then the series diode whose strip is the column's node, then the series diode whose well is. The lower diodes stand in the middle on the input track stacks, either side of one ptap bar, which is the cell's only substrate tie and is strapped into the upper iovss rail piece. The series wells are tied by a small ntap each, not a ring, to keep metal off the nodes, and the vdd and vss rails clear the input stacks by 2.5 um on Metal3 to Metal5.

| port | layer | function |
|---|---|---|
| inp, inn | TopMetal2 tracks | protected nodes, passing through |
| iovdd | rails | upper diodes' return |
| iovss | rails | lower diodes, substrate |
| esd, vcm | TopMetal2 tracks | passing through |
| vdd, vss | rails | passing through |

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| secondary_clamp c_node_ff, inp / inn | 26.64 / 26.42 | 28.69 / 28.48 | 25.43 / 25.21 | 28.89 / 28.67 | at most 30 |
| secondary_clamp i_leak_na | 0.0039 | 0.0041 | 0.0039 | 0.0041 | reported only |

The cell is 10 um wide, 1800 um2, as the plan allowed. secondary_clamp holds inp, inn and vcm at the operating common mode (vddio - 0.65 V), iovdd at vddio and esd at vddio - 0.7 V, and reads each node's capacitance from the current of a 1 V AC source at 10 MHz, as pad_cap does; the figure includes the cell's own wiring (7.7 fF and 7.5 fF of extracted capacitance on inp and inn). The standby current from iovdd is set by ngspice's gmin (1 pS across each junction): run again at ffhot with gmin at 1 fS (bovra.spice.bench on the same extraction, commit 96fd3ec), it falls from 4.1 pA to 0.18 pA, so the diodes' own leakage lies below what the bench resolves. The cell has no device with a voltage limit, so the bench has no SOA margin; its diodes are judged under zaps by pad_zap.

The capacitance row is met with little margin, and the extraction does not see everything. Magic extracts no NWell-to-substrate junction, so the wells that are inp and inn themselves (those of XS4 and XS2) and the middle wells s1 and s2 are missing from the figure. By the kit's dsub_2kv_mod area coefficient, the node's own well, at the least the PCell draws, adds at least 1.00 fF at ffhot (29.89 fF in all), and the middle wells, seen through a junction and estimated at half of one well, about 0.50 fF more, which would take inp to about 30.39 fF. The miss therefore rests on that estimate. tests/test_secondary_clamp_hand.py holds this as a case that fails (marked as an expected failure, so CI records it) and it is a known miss of this cell.

Hand check, in tests/test_secondary_clamp_hand.py at tt on the extraction: the node's wiring, the upper diode at 0.65 V of reverse bias, the lower diode at the common mode and each series string as its two zero-bias junctions in series (with the middle node's wiring beside the far one), from each strip's extracted w and l with the kit's coefficients, give 27.45 fF and 27.23 fF against 26.64 fF and 26.42 fF from the bench.

## Pad zaps

pad_zap runs the slice as one circuit under HBM zaps. The extracted bovra_clamp_bus, bovra_pad_pair, bovra_termination, bovra_secondary_clamp, bovra_cml_bias and bovra_cml_buffer are wired by net name as the slice abuts them, with bovra_clamp_hv between iovdd and iovss and the bond-pad model on each pad. bovra/zap.py flattens them into one netlist and makes three changes for the zap:

- Each dantenna becomes the kit's diodevss_2kv and each dpantenna its diodevdd_2kv (sg13g2_esd.lib), with m the strip's junction perimeter over the 2 kV diode's 58.08 um, the basis of the pad diodes' sizing rule. The antenna-diode models carry kilo-ohms of series resistance and are not valid at these currents. A dpantenna's well diode goes to iovss, and a dantenna's is left shorted, since a dantenna has no well.
- Every npn13G2 runs with self-heating off (selft = 0). With it on, the model's thermal node runs away at tens of milliamperes and the transient stops (R3-2).
- Each npn13G2's collector, base and emitter and each rppd get a zero-volt source, whose currents the limits below judge.

Each zap is the clamp benches' waveform, 2 kV behind 1.5 kohm (1.33 A peak, 10 ns rise, 150 ns decay), for 300 ns, from padp or padn to iovss and to iovdd, and from padp to padn, of both signs, with the net it returns to at 0 V and every other net floating (1 Gohm to ground). A zap stops as soon as any HBT's terminal current per emitter passes its limit, so a stopped zap's current is the one at which it stopped, just past the limit, and not its peak. The bench prints soa_margin_v, the least margin over every device and zap, and i_hbt_ma, the largest HBT terminal current per emitter. Per zap, it writes a comment line with the pad's and the protected node's peak voltages and the worst device of each kind of limit.

The kit's ESD-diode model is pessimistic. diodevdd_mod scales its series resistance by area alone, so one 2 kV diode has 8.3 ohm and drops about 12 V at 1.33 A (R3-1). Our pad strips, at m = 1.007, take the pad to 13 V in a positive zap to iovss, where the bus clamp alone holds 4.5 to 5.2 V (clamp_bus_hbm).

Tests of the bench. tests/test_zap.py holds the substitution (node order of both diode kinds, m from w and l with the kit's unit suffix, the ammeters, selft), each limit just past and just inside its edge, the worst and the largest picked in either order, and unreadable netlists, waveforms and bench inputs, which must fail. tests/test_pad_zap_hand.py runs zaps built from the schematics at tt: the input HBT's largest current per emitter from the ammeters against VBIC's own ic and ib (within 3%), the decoupling gate's margin against 6.0 V less an ngspice max measure of vcm (within 0.02 V), and one flattened Dp against the kit's diodevdd_mod at 35 um2 and 58.08 um times its m (within 0.1%).

### ESD limits

| device | limit | source |
|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos gate to drain, source and bulk | 6.0 V | the specification's clamp_hv_overshoot, the transient that a thick-oxide device on the 3.3 V rails may see |
| sg13_lv_nmos, sg13_lv_pmos gate to drain, source and bulk | 3.0 V | the specification's clamp_lv_overshoot, the same for thin oxide on the 1.2 V rails |
| npn13G2 reverse Vbe | 1.6 V | vbe_max of the kit's npn13G2 model card, as in bovra/soa.py |
| npn13G2 reverse Vbc | 5.1 V | vbc_max of the model card |
| npn13G2 terminal current | 3.5 mA per emitter | NPN13G2_ICMAX, SG13G2 Process Specification, section 3.1 (emitter 0.07 by 0.9 um), a DC rating |
| rppd current | 1.2 mA per um of width | IMRPPD, SG13G2 Process Specification, section 2.8, a lifetime rating (11 years at 105 C) |

The two current limits are ratings for steady operation, not for a single 300 ns pulse, which a device survives at higher currents; the kit gives no pulse rating, so they are taken as they stand and are pessimistic. Each limit becomes a margin in volts: a voltage limit less the peak seen; for an rppd, its drawn resistance (260 ohm a square and 35 ohm um at each head, section 2.8) times the current left below its limit; for an HBT, kT/q ln(limit / peak current), the rise of an ideal junction's voltage that would take it to the limit, which turns negative just as the current passes it.

### Figures

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| pad_zap soa_margin_v | -4.11 | -3.84 | -3.71 | -4.22 | at least 0 (pending) |
| pad_zap i_hbt_ma | 3.56 | 2.98 | 3.58 | 3.68 | at most 3.5 (pending) |
| worst gate oxide, the termination's decoupling gate to bulk, positive pad to iovss | 9.17 V | 9.67 V | 8.90 V | 9.08 V | 6.0 V |
| worst rppd, R_ESD | 39.7 mA | 38.0 mA | 37.2 mA | 40.6 mA | 12 mA |
| the termination's legs, largest current (pad to pad) | 264 mA, 11.3 mA/um | 259 mA, 11.1 mA/um | 273 mA, 11.7 mA/um | 286 mA, 12.2 mA/um | 28 mA (1.2 mA/um) |
| worst HBT reverse junction margin | 0.22 V (Vbe, pad to pad) | 0.007 V (Vbc, negative padn to iovdd) | 0.10 V (Vbe, pad to pad) | 0.33 V (Vbe, pad to pad) | 0 |

The figures come from `signoff sim signoff/bovra.toml pad_zap` on commit fca2e9f, but for the first two rows, which are from the same command on the working tree of 2026-12-24, after the bus clamp's tie strips; the legs' current was read from the run's ammeter waveforms. In some runs one corner's zap stops at its operating point on ngspice's singular-matrix warning at a node of the hv clamp's detector resistor, which the log check refuses, before gmin stepping converges, and the bench then gives no figure at that corner. The node order of that run's extraction decides it, since the same netlist repeats it. It happened in one of three runs on 3ae1d4e and in two of four on the working tree of 2026-12-24 (three signoff sim runs and the CI run of 31cca14), and in none of nine runs of signoff run on 3c30c18 (six CI runs on clean clones and three more in built clones). Every zap that was not stopped ran its 300 ns at every corner. The positive pad-to-iovdd zaps stop at tt, ff and ffhot between 6.4 and 9.5 ns, near the waveform's peak, and at ff and ffhot the positive pad-to-iovss zaps too, between 8.6 and 10.3 ns; none stops at ss. What fails, and why:

- The termination's decoupling gate. In a positive zap to iovss, vcm follows the pad through one leg, and the pad cannot be held under 6.0 V while the bus clamp alone takes about 5 V at 1.33 A. No size of Dp within pad_capacitance changes this: in the stand-in, Dp and Dn at twice their size still left the centre tap at 7.17 V. The decoupling needs a structure that survives the pad's voltage, which is a change to bovra_termination.
- The termination's legs, against the same rating. In a pad-to-pad zap the pads stand about 19 V apart, and the two legs in series carry that voltage over the cell's 73 ohm (the zap's pad pair is extracted without wire resistance), about ten times the rating per um of width. A leg segment's margin, about -2 V, is less negative than R_ESD's, about -4 V, since R_ESD's drawn resistance is 17 times a segment's, so R_ESD is the worst rppd in every zap.
- R_ESD, against a lifetime rating. The kit's own sg13g2_IOPadIn puts 7.2 mA into its 1 um wide secondary-protection rppd in the same zap (below), six times the same rating.
- The HBT current, just past a DC rating, in the positive pad-to-iovdd zaps, and at ff and ffhot in the positive pad-to-iovss zaps. The upper secondary diodes are as large as the node capacitance allows.

The HBT junctions hold in voltage in every zap: the series diodes keep the pad-to-pad zap's reverse Vbe to 1.21 to 1.50 V, where DR-2's case had 3.6 to 3.8 V.

### The zaps on the kit's sg13g2_IOPadIn

`make kitzap` (figures from its run on commit 8d430e2) runs the same zaps, with the same substitution, on two of the kit's sg13g2_IOPadIn from the kit's own netlist (its DCN and DCP diodes and its secondary protection) beside its sg13g2_IOPadIOVdd as the rail clamp, at tt. Its protected node is padres, behind the secondary protection's rppd. The kit pad has no ESD bus, so its upper diode goes to iovdd directly.

| zap at tt | our pad (V) | our inp (V) | kit pad (V) | kit padres (V) |
|---|---|---|---|---|
| padp to iovss, positive | 13.07 | 3.41 | 12.62 | 8.40 |
| padp to iovss, negative | -8.16 | -0.72 | -4.91 | -1.27 |
| padp to iovdd, positive | 13.60 (stopped at 9.3 ns) | 1.89 | 6.52 | 1.35 |
| padp to iovdd, negative | -11.97 | -4.64 | -12.71 | -9.11 |
| padp to padn, positive | 19.92 | 9.49 | 17.48 | 13.27 |
| padp to padn, negative | -19.91 | -12.86 | -17.48 | -13.87 |

The kit pad, under the same model, also takes its pad past 6.0 V, and the gate of its own rail clamp reaches 7.35 V against the same 6.0 V. Its secondary rppd carries 6.2 to 8.8 mA, 5 to 7.4 times its rating.

### The stand-in study

Before the secondary clamp was drawn, benches/review/zap_slice.sp (`make review`, figures from its run on commit 8d430e2) ran the zaps at tt on a stand-in: the schematics of the clamps and the termination, the bias cell and buffer with selft = 0, and the pad and secondary diodes as the kit's 2 kV diodes scaled by perimeter. Its design points, in kit 2 kV diodes (perimeter over 58.08 um):

| point | upper return | R_ESD (ohm) | Dp, Dn | upper, lower, series | zaps stopped | i_hbt_ma | reverse Vbe (V) | centre tap (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | esd | 108 | 1.007 | 0.301, 0.125, 0.749 | 4 | 4.32 | 1.85 | 4.58 |
| 2 | iovdd | 108 | 1.007 | 0.301, 0.125, 0.749 | 2 | 3.59 | 2.20 | 5.18 |
| 3, as drawn | iovdd | 294 | 1.007 | 0.301, 0.125, 0.749 | 1 | 3.57 | 1.40 | 8.73 |
| 4 | iovdd | 294 | 2 | 0.301, 0.125, 0.749 | 0 | 2.96 | 1.18 | 7.17 |
| 5 | iovdd | 294 | 1.007 | 0.504, 0.349, 0.849 | 0 | 2.43 | 1.35 | 8.73 |
| 6, 3 without the stop | iovdd | 294 | 1.007 | 0.301, 0.125, 0.749 | 0 | 3.78 | 1.40 | 8.73 |
| 7 | iovdd | 200 | 1.007 | 0.301, 0.125, 0.749 | 2 | 3.66 | 1.63 | 7.40 |

Point 6 shows that every zap runs its 300 ns with self-heating off. A zap that stops early reads lower voltages, so points 1, 2 and 7 understate what they would reach. Point 5, the first cell drawn with these sizes, kept the HBT under its limit but added 45 to 53 fF to each node; point 3's sizes are what fit in 30 fF.

## Safe operating area

Every bench with a device that has a voltage limit prints soa_margin_v, the least margin of any device of the cells it places, and each has a row at 0 V in signoff/bovra.toml. The power-up, leakage, termination and bias benches use the plan's normal-operation limits (1.32 V between any two terminals of an sg13_lv device, 3.6 V for sg13_hv, and 1.6 V Vce, 1.6 V Vbe and 5.1 V Vbc for npn13G2). The ESD ramp and HBM benches of the clamps use the ESD limits of the pad zaps (above). A deck bench writes its waveforms as ngspice ASCII raw files, and benches/soa_post.py, run by signoff after the deck, reads them with the run's deck and extracted netlist and judges every device of each instance of a cell. Devices that a deck places itself, such as the HBM decks' threshold finger, are bench parts and are not judged. Under ESD limits an rppd's current is its terminal voltage over its drawn resistance, and an HBT fails the script, as its current needs the ammeters of a command bench. clamp_esd judges its flattened cell in the same way.

| bench | tt | ss | ff | ffhot | worst device |
|---|---|---|---|---|---|
| clamp_lv_esd | 2.070 | 2.002 | 2.115 | 2.125 | a gate to bulk |
| clamp_lv_power | 0.120 | 0.240 | -0.00012 | -0.000001 | keeper gate on det, to bulk |
| clamp_lv_hbm | 0.829 | 0.291 | 1.129 | 0.845 | clamp gate to bulk |
| clamp_lv_leak | 0.120 | 0.240 | -0.000001 | -0.000001 | a device across vdd |
| clamp_hv_esd | 3.924 | 3.620 | 4.132 | 3.884 | a gate to bulk |
| clamp_hv_power | 0.299 | 0.600 | -0.0023 | -0.00065 | detector capacitor, det to bulk |
| clamp_hv_hbm | 1.962 | 1.393 | 2.396 | 1.919 | clamp gate to bulk |
| clamp_hv_leak | 0.300 | 0.600 | -0.000001 | -0.000001 | a device across iovdd |
| clamp_bus_esd | 3.952 | 3.648 | 4.161 | 3.912 | driver gate on det, to bulk |
| clamp_bus_power | 0.781 | 0.962 | 0.630 | 0.470 | clamp device, gate to esd |
| clamp_bus_hbm | 2.027 | 1.390 | 2.445 | 1.992 | clamp gate to bulk |
| clamp_bus_leak | 0.300 | 0.600 | -0.000001 | -0.000001 | a device across iovdd |
| termination | 0.950 | 1.250 | 0.650 | 0.650 | decoupling gate, vcm to iovss |
| pad_leak | 0.761 | 0.962 | 0.563 | 0.470 | bus clamp device, drain on esd |
| cml_bias | 0.347 | 0.444 | 0.279 | 0.413 | the buffer's pair device, Vce |
| cml_buffer | 0.108 | 0.173 | 0.059 | 0.059 | see bovra_cml_buffer |
| pad_zap | -4.11 | -3.84 | -3.71 | -4.22 | see Pad zaps |

Margins in volts, from `signoff sim signoff/bovra.toml BENCH` on the extractions at each corner, on the working tree committed as 9d228d0; cml_buffer and pad_zap are from their own sections. The power and leakage rows of the three clamps and the bus clamp's esd and hbm rows are from the same command on the working tree of 2026-12-24, after the clamp generator's M1.e and LU.b repairs, with a margin within 1 uV of zero given as -1 uV. The lv and hv clamps' esd and hbm rows were not run again after their det bar moved 20 nm.

At ff and ffhot vdd is 1.32 V and vddio 3.6 V, each the limit of the devices on its rail, so a device across a rail has no margin at all. The unrounded figure of such a device is a few times 1e-11 V of either sign, and the sign changed between two extractions of the same layout whose nodes Magic named in another order (clamp_hv_leak at ff read -1.6e-11 V in one CI run and +1.5e-12 V in signoff sim). So bovra/soa.py gives a margin within 1 uV of zero, ngspice's absolute voltage tolerance (vntol), as -1 uV, a miss that does not change from run to run. Five rows read below 0 and stay pending with these figures. The three leakage benches read -1 uV at ff and ffhot. clamp_lv_power's keeper gate settles 0.12 mV over vdd after the ramp. clamp_hv_power's detector node det rides 2.3 mV over iovdd as the 10 us ramp ends. Meeting these rows needs the supply corners or the limits to leave a margin between them, and both are the specification's.

The pad pair holds only diodes and rppd, which have no normal-operation voltage limit, so pad_cap, pad_esd_size and secondary_clamp have no SOA margin; their diodes are judged under zaps by pad_zap. pad_path leaves every active device out and has none either.

Tests. tests/test_soa_post.py judges a small deck and netlist with each kind of limit, one voltage just inside and just past the hv limit, the worse of two raw files in either order, and a missing or garbled raw file, deck or netlist, which must fail. tests/test_soa_post_hand.py runs two benches at tt on the schematics: clamp_hv_leak's margin against 3.6 V less the 3.3 V across the clamp device (within 1 uV), and clamp_lv_hbm's against 3.0 V less an ngspice max measure of the clamp gate trig (within 1 mV).

## bovra_cml_bias

The high-speed path's bias: the tail bias voltage on the bias track, and the input common mode on vcm. It sits between bovra_secondary_clamp and bovra_cml_buffer; the vcm track from bovra_termination ends in it and the bias track starts in it.

- Bias track: the base of a diode-connected npn13G2 (one emitter) over a 4.41 kohm rppd emitter resistor, fed through 5.39 kohm from iovdd. The track sits at Vbe plus 0.45 of (iovdd less Vbe); each user mirrors it with its own emitter resistor, scaled to its emitter count.
- vcm: iovdd less 3/17 of iovdd, from seventeen equal rppd segments (w 1 um, l 4.5 um) in a meander under the lower iovdd rail piece, three above vcm and fourteen below. As a ratio of like segments it holds across the resistor corners.
- Why vcm follows iovdd and not Vbe. The plan asks for a replica that tracks iovdd and Vbe. In the buffer, the HBT of the pair that is off sees a Vce of iovdd less vcm, plus its partner's Vbe, less the input's excursion; at -40 C, where Vbe nears 0.98 V, that stays under 1.6 V only while iovdd less vcm is under about 0.67 V, and the specification holds it at least 0.5 V. A vcm that tracked Vbe would need a reference stable over supply and temperature, which the cell does not have; a fixed share of iovdd keeps 0.53 to 0.64 V over 3.0 to 3.6 V by hand, and 0.55 to 0.65 V simulated. Vbe is tracked instead in the tail: the bias track's share of (iovdd less Vbe) lets the tail's emitter drop grow with iovdd, which holds the tail HBT under 1.6 V at 3.6 V and out of saturation at 3.0 V.
- No HBT of the cell sits on vcm, so the series rppd and clamp of the second review (R2-2) have nothing to guard: vcm reaches only the divider's segments.
- Substrate tie on iovss, strapped into the upper iovss rail piece.

| port | layer | function |
|---|---|---|
| vcm | TopMetal2 track | common mode, from the divider; the termination's centre tap |
| bias | TopMetal2 track, from its stack to the right edge | tail bias, to the buffer and the converter |
| inp, inn | TopMetal2 tracks | protected nodes, passing through |
| esd | TopMetal2, two tracks | ESD bus, passing through |
| iovdd, iovss | rails | supply, ground and substrate |
| vdd, vss | rails | passing through |

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| cml_bias vcm_headroom_v | 0.591 | 0.552 | 0.639 | 0.645 | 0.5 to 0.8 |
| cml_bias v_bias_v | 1.929 | 1.733 | 2.098 | 2.011 | reported only |

cml_bias holds the bias cell with a bovra_cml_buffer on its bias track and vcm feeding the buffer's inputs through two 50 ohm legs, as the termination does. The cell is 20 um wide, 3600 um2; the extracted wiring is 175 fF. It has no logic, and its bench stands in for the logic check.

## bovra_cml_buffer

The HBT CML input buffer, from inp and inn to outp and outn (outp follows inp), on iovdd and iovss.

- Pair: two npn13G2 of two emitters each, bases on inp and inn, collectors to 160 ohm rppd loads (w 2 um, l 0.96 um) from iovdd.
- Tail: two npn13G2 of four emitters each on the bias track, eight emitters against the bias cell's one, over an rppd emitter resistor (w 4 um, l 8.2 um) an eighth of the bias cell's, so the tail carries eight times its reference: 2.0 mA at tt.
- Layout: the pair under the upper iovss rail piece, the loads below it, the tail pair and its resistor under the lower iovdd piece, a substrate tie into the middle iovss piece. Metal2 lanes rise from the devices to a stack on each track. The outp and outn tracks start at their stacks; the bias track runs from edge to edge, since the converter after the buffer uses it too. The shield track is tied down a Metal2 column into the upper iovss rail piece, because no other cell on its piece of the shield ties it.
- Verilog model verilog/bovra_cml_buffer.v, generated with its delays: outp = inp, outn = inn. The logic check drives the pair as a complement (legal inp ^ inn) at vddio - 0.7 and vddio - 0.5 (200 mV peak to peak differential about vcm), reads each output against vddio - 0.2 and vddio - 0.1, and has bovra_cml_bias in its fixture for the bias track; it passes at all four corners.

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| cml_buffer swing_mv | 566 | 486 | 630 | 540 | at least 400 |
| cml_buffer delay_ps | 9.12 | 9.94 | 8.60 | 8.60 | at most 20 |
| cml_buffer i_supply_ma | 2.24 | 2.03 | 2.52 | 2.52 | at most 5 |
| cml_buffer max_rate_gbps | 72 | 67 | 77 | 77 | at least 25 (stretch 32) |
| cml_buffer soa_margin_v | 0.108 | 0.173 | 0.059 | 0.059 | at least 0 |

Each figure is the worst of the corner and of the corner with iovdd (3.0 and 3.6 V) and temperature (-40 and 125 C) stepped on their own (R2-3), on the extractions of both cells; the CI run gave the same figures as `signoff sim signoff/bovra.toml cml_buffer` did before the bias track ran from edge to edge and the shield was tied. At the corners alone, in that `signoff sim`, the figures were 632, 486, 785 and 655 mV of swing, 8.93, 9.65, 8.38 and 8.60 ps, 2.00, 1.61, 2.46 and 2.52 mA, and 74, 70, 79 and 77 Gb/s. The lowest rate, 67 Gb/s, is ss process with iovdd at 3.6 V; the lowest swing, 486 mV, is ss itself; the least SOA margin is ff process at 125 C (and ffhot at -40 C), the pair device on inn at 1.541 V of Vce.

The cell is 20 um wide, 3600 um2; the extracted wiring is 210 fF, of which about 16 fF on each input, 3 fF of it to the output of its own HBT. With the bias track from edge to edge and the shield tied, the bench figures came out as before to the digits given.

Bench conditions. benches/cml_buffer.py feeds the buffer from bovra_cml_bias (its extraction, by `signoff extract` into the run's folder), drives it from 50 ohm on each side with a differential source about vcm, and loads each output with 20 fF. Swing, delay and supply current come from a 500 MHz square wave of 200 mV peak to peak differential with 10 ps edges: the settled output levels, the slower of the rising and falling input-to-output crossings, and the buffer's mean current from iovdd. The maximum rate is the highest whole rate from 1 to 128 Gb/s at which PRBS7 sent twice (edges a fifth of a unit interval) passes bovra/maxrate.py. It is bisected once in each corner, at the corner itself at 200 mV. Every step and the 1200 mV input then run one PRBS7 at that rate, and a point that fails there is searched below it in steps down of 1, 2, 4 and so on, then by bisection (bovra.maxrate.worst_rate), so the figure is the least over the steps and both amplitudes wherever pass or fail is monotonic in rate. A search's lowest rate is run only when nothing above it passes. The eye is sampled at the measured delay plus half a unit interval and must be open by half the measured swing and half a unit interval, with every bit right. The SOA margin is the least of every device's margins (bovra/soa.py) over all of these runs and a 1200 mV square wave. A corner takes 20 to 39 transients (36 to 60 when each step was bisected on its own). `signoff sim signoff/bovra.toml cml_buffer` gave the same five figures at every corner before and after the search was first split this way, to every printed digit, and the sign-off run of commit a57c451, with the downward steps and the lowest rate run last, gave the table's figures again at every corner. The operating points go straight into gmin stepping (ngspice's noopiter), since the first plain Newton step met a singular matrix at some steps and the log check fails any run that shows one.

Second simulations, in tests/test_cml_buffer_hand.py at tt on the schematics, with the bench at the corner alone: swing and current against operating points at plus and minus 100 mV of input (within 5% and 3%), delay against ngspice's trig and targ measures on the same square wave (within 5%), the SOA margin against ngspice's own max measures of each HBT's Vce and Vbe on the 1200 mV square wave (within 0.01 V; a DC sweep of the input gives about 0.15 V more margin, as the square wave's 10 ps edges overshoot), and the maximum rate by judging the eye again with a finer time step at the reported rate, which passes, and one above it, which fails.

Liberty and Verilog. bovra/charlib.py (make liberty) characterises the cell on its extraction, with bovra_cml_bias feeding it, at the four corners on a grid of three input slews (10, 30 and 60 ps, 20% to 80%, the library's slew thresholds) by three loads (5, 20 and 50 fF on each output). Each grid point is one ngspice run of two transients, each from the operating point with one edge of the complementary input ramps between vddio - 0.7 and vddio - 0.5 V, first inp rising and then inp falling. Each arc is timed pin by pin, as Liberty reads it: the delay from the related input pin's mid level to the output pin's 50% point, and the transition from 20% to 80%, both of the output pin's settled swing (its levels at the start of the two edges). Each run has a folder of its own under build/liberty/runs/CORNER with its own copy of the kit's start-up file, and two run side by side, one ngspice thread each. The library's voltage is the corner's vdd, with iovdd and iovss in its voltage map, as in the kit's sg13g2_io, and the LEF gives inp and inn as inputs and outp and outn as outputs. The files are written to build/liberty/bovra_CORNER.lib and compared with liberty/ by [[rebuilt]].

signoff's liberty and arcs checks read the committed files through the corners' `lib` in signoff/bovra.toml and pass at all four corners. Every delay and slew table, at its grid point and at its bends, lies within 0.18 ps (1.1%) of signoff's own ngspice runs, against the 5% or 2 ps allowed. Before this, the characteriser ran the second edge 400 ps after the first and timed the crossing of the output pair. That edge started before the HBTs' self-heating had settled, and in a `signoff run --only liberty,arcs` on those files the rising delay from inn to outn at ss read 11.32 ps in the table against 13.29 ps from rest (1.97 ps of the 2 ps allowed). tests/test_charlib.py reads each file in OpenSTA with no warning, and takes the typical corner's middle point again in Python from the written waveforms of both edges, within 2% of each delay table. bovra/verilog_delays.py (make verilog) writes the Verilog model's specify delays from the typical corner's middle point.

Input capacitance. Each input pin's capacitance is its charge over its swing as the pair switches, on both edges of the middle grid point (30 ps, 20 fF). The charge is the integral of the pin's own source current, less the settled base current before and after the edge, while the other input moves the other way. Each pin group gives capacitance as the mean of the two edges, and rise_capacitance and fall_capacitance apart. The figures below are those of the committed files (make liberty on commit 093213f). tests/test_liberty_pincap.py ramps each pin of both cells again over 80 ps into 10 fF at every corner, integrates the source current in Python less a line through its settled values, and holds the three values of every committed file within 5%. At tt its figures lie within 0.9% of the files'.

| pin | tt | ss | ff | ffhot |
|---|---|---|---|---|
| bovra_cml_buffer inp / inn (fF) | 44.0 / 44.0 | 44.4 / 44.6 | 43.6 / 43.6 | 45.0 / 45.0 |
| bovra_cml_to_cmos outp / outn (fF) | 53.6 / 58.1 | 51.2 / 55.7 | 56.0 / 60.4 | 52.2 / 56.6 |

The converter's inputs are measured at its own levels (vddio - 0.2 and vddio - 0.1 V). The rising edge reads more than the falling one, by at most 0.5 fF on the buffer and 2.2 fF on the converter (outn at ff). signoff's arcs check, which takes its own charge over swing with the pair switching, passes on every pin at every corner (`signoff run --only liberty,arcs,rebuilt` on commit 093213f) but reads less than the files: 1.5 to 10.9% on the buffer and 14.7 to 20.6% on the converter, against its factor of 1.35. The cause of that difference was not traced.

## bovra_cml_to_cmos

The converter takes the buffer's outp and outn on iovdd and gives a 1.2 V CMOS output, out, on vdd and vss. out follows outp. The cell is 30 um wide, 5400 um2. vdd must be up whenever iovdd is, since the shifted nodes d1 and d2 stay high with vdd at 0 and the sg13_lv gates on them then exceed 1.32 V.

- Input dividers: outp and outn each reach a pair base through an rppd divider to 0.85 of their level (w 1 um, l 7.5 um over w 0.5 um, l 21.1 um), with an 8 by 8 um cap_cmim across the upper resistor. The divider lowers the pair's emitters, so the pair does not saturate with the larger swing below. Without it, with the bases on outp and outn, runs at 1200 mV stopped at ff and ffhot with "timestep too small" in the pair's HBTs (schematic runs of the bench, not kept).
- Gain pair: two npn13G2 of one emitter, rppd loads (w 2 um, l 6.3 um) from iovdd and an rppd tail (w 1 um, l 6.3 um) to iovss. The tail current follows iovdd less Vbe, and the collectors swing 0.79 V at ss, 0.92 V at tt and 1.03 V at ff (operating points of the schematic with outp and outn 0.2 V apart).
- Followers and level shift: an npn13G2 follower on each collector, its collector on fc, which an rppd (w 4 um, l 2.9 um) holds 0.36 to 0.45 V below iovdd, and an rppd (w 1 um, l 5.2 um) from each emitter down to the shifted node d1 or d2, with a 12 by 12 um cap_cmim across it for the edges. The larger swing gives the output inverter more drive at ss and -40 C, and fc keeps the followers' Vce under 1.6 V with it.
- Sinks: an sg13_lv_nmos (w 24 um, l 0.5 um) under each shifted node, degenerated by an rppd (w 2 um, l 0.6 um), mirrored from a diode of a sixteenth of its width. A shifted node rises through its follower but falls only at the sink's current, so the sinks carry about 1.1 mA each at tt and are drawn short to keep their drain capacitance low.
- Feed-forward: an rhigh (w 0.5 um, l 24 um) from each follower emitter into the mirror's diode. Their sum follows the mean of e1 and e2, and so iovdd, which sets most of the sinks' current. The loop below only trims it, and stays in range from 3.0 to 3.6 V.
- Common-mode loop: two rhigh (w 0.5 um, l 37 um) take the mean of d1 and d2 to node g, which a 16 by 16 um sg13_lv_nmos gate holds as the loop's dominant pole. A replica inverter (sg13_lv_pmos w 0.6 um, sg13_lv_nmos w 0.6 um) reads g and drives an sg13_lv_pmos source into the sinks' diode, so the shifted common mode sits a little below the output inverter's trip point and follows vdd. The replica's PMOS is weaker than the output inverter's in ratio, which favours the output's rising edge, the one that waits on a falling shifted node.
- Output: one inverter (sg13_lv_pmos w 16 um, sg13_lv_nmos w 6 um, both l 0.13 um) on d1 drives out. Gates of the same size on d2 balance the pair.
- bias and esd reach no device. The outp, outn and bias tracks end in the cell, and out is a Metal2 pin at the core edge (y = 180), as the kit's sg13g2_IOPadIn gives p2c. Every NMOS bulk is iovss, as in the other cells, since the HBTs and rppd tie the substrate there.

### Device budget

Each HBT's Vce and each source's headroom at 3.0 V and -40 C and at 3.6 V and 125 C, the worst over the ss, tt and ff models and four static inputs to the buffer (-600, -100, 100 and 600 mV), with the buffer, bias cell and converter as schematics (benches/review/cml_to_cmos_budget.py, part of `make review`, run by itself on the tree committed as 35e4739). Headroom is a source's drain-to-source voltage less the model's saturation voltage (vdss). A follower's Vce is taken from fc.

| device | 3.0 V, -40 C | 3.6 V, 125 C | limit |
|---|---|---|---|
| gain pair npn13G2, largest Vce | 1.44 V | 1.45 V | 1.6 V |
| follower npn13G2, largest Vce | 1.38 V | 1.40 V | 1.6 V |
| sg13_lv_nmos sink, least headroom | -0.08 V | -0.27 V | above 0 |
| sg13_lv_pmos loop source, least headroom | 0.17 V | -0.22 V | above 0 |
| shifted common mode | 0.54 to 0.63 V | 0.55 to 0.62 V | |
| current from iovdd | 2.75 mA | 4.00 mA | |

Every HBT stays under 1.6 V of Vce. The collectors swing about 0.9 V (0.79 V at ss, 1.03 V at ff, operating points with outp and outn 0.2 V apart), which would take a follower with its collector on iovdd past 1.6 V, so the followers' collectors sit on fc, 0.36 to 0.45 V below iovdd through XRFC. The sources do not keep their headroom. At the low extreme of the swing a sink enters its linear region, which costs nothing there, since the node has already fallen. At 3.6 V and 125 C the loop's source runs out of range too, but the feed-forward carries the sinks' current and the common mode stays between 0.54 and 0.63 V in both conditions.

### Sign-off figures

`signoff sim signoff/bovra.toml cml_to_cmos` on commit 69e0c22, one corner a core, on the rc extractions of the three cells. Each figure is the worst of the corner and its steps. A corner took 741 s (ss) to 1638 s (ff) and 23 to 36 transients.

| figure | tt | ss | ff | ffhot | limit |
|---|---|---|---|---|---|
| cml_to_cmos delay_ps | 77.7 | 107.3 | 66.4 | 57.8 | at most 80 |
| cml_to_cmos max_rate_gbps | 11 | 7 | 12 | 14 | at least 12 (stretch 16) |
| cml_to_cmos duty_pct | 41.8 to 51.3 | 33.1 to 55.3 | 42.7 to 53.5 | 45.6 to 56.3 | 42 to 58 |
| cml_to_cmos i_supply_ma | 3.72 | 3.40 | 4.29 | 4.29 | at most 5 |
| cml_to_cmos soa_margin_v | -0.071 | -0.024 | -0.199 | -0.148 | at least 0 |

The current meets its limit everywhere, the delay everywhere but ss, and the rate and duty at ff and ffhot. At tt the rate falls to 11 Gb/s with iovdd at 3.0 V, and the duty to 41.8% at -40 C. At ss the corner alone reads 93.3 ps and 9 Gb/s, and -40 C is the worst step (107.3 ps, 7 Gb/s, duty 33.6%). There the output inverter's PMOS turns on slowly on a 1.08 V supply, and the 1010 pattern at 10 Gb/s no longer reaches the rails, so its duty follows the slower edge. With iovdd at 3.6 V at ss the duty falls to 33%. The SOA margin is set by two transients. The output NMOS sees its drain pass the rails on its edges (1.344 V drain to source against 1.32 V at ss), as the kit's own sg13g2_buf_4 does below. The gain pair's Vce rises past 1.6 V on the input edges (1.80 V at ff, 1.75 V at ffhot, 1.67 V at tt), which the static budget above (at most 1.45 V) does not show. The misses stand on the pending list with these figures.

The drawn cell is slower than its schematic. At ss with every step, benches/cml_to_cmos.py run by hand on the three schematics (this schematic, with the bench's step caps of commit 35e4739) gives 70.9 ps, 12 Gb/s and a duty of 39.6 to 48.7% (the -40 C step the worst for delay and rate), against 107.3 ps, 7 Gb/s and 33.1 to 55.3% on the extractions. Which parasitics cost most is not found yet.

The first rc extraction of the drawn cell (commit 0ee974b) did not behave as the schematic. At ffhot, with outp and outn held at 3.25 and 3.59 V, almost every piece of the cell's own iovss wiring sat 0.75 to 0.80 V above the iovss port, and out stayed at 1.15 V where the schematic gives 0.13 V. Magic took the upper iovss rail piece, to which the core's substrate tie is wired, into the substrate node, so the tail resistor, the dividers and the ties returned their current through kilo-ohms of substrate until NMOS bulk junctions conducted into vss. DRC and LVS do not see this. Commit 5852560 straps those heads onto the rail through via stacks to its Metal4, and widens the iovdd, vss and vdd returns. In the same operating point every supply piece is now within 9.1 mV of its port and out reads 0.24 V (a `signoff extract` of the cell on a copy of the project with the cell listed, where DRC and LVS also pass with 33 devices and 9 ports).

Bench conditions. benches/cml_to_cmos.py drives the buffer from 50 ohm a side about vcm, with the bias cell, buffer and converter in one deck, and loads out with 20 fF. One run per condition holds a 1 GHz square wave at 200 mV for the delay, then 1010 at 10 Gb/s at 200 mV and at 1200 mV for the duty, read over the last four periods of each part, then one pass of PRBS7 at 10 Gb/s and 200 mV, over which the converter's own iovdd and vdd current is averaged. That run's time step is capped at 10 ps. The rate is the maximum-rate method on out less half vdd, against a swing of vdd, sampled at the source-to-out delay plus half a unit interval, searched once at the corner between 4 and 40 Gb/s and checked at every step and amplitude as cml_buffer does, with the time step capped at a tenth of a unit interval (at a fifth, a 16 Gb/s run at ff and 125 C stopped with "timestep too small" in the pair's HBT). Every run uses a reltol of 1e-4 and gear integration, since the bias cell's replica HBT stopped 1200 mV runs with "timestep too small" under the default reltol and, at 4 Gb/s and ffhot, under trapezoidal integration at every step cap tried (25, 10 and 6.25 ps). tests/test_cml_to_cmos_hand.py checks, at tt on the schematics, the delay against ngspice's trig and targ measures (within 3%), the duty against ngspice's when measures of out's crossings (within 1 point), the current against the operating point with the input held (above it and within 30%), and the followers' level shift against the Vbe that the model reports at that operating point plus the drops on the model's emitter and base resistances (within 5 mV; the emitter's 28.5 ohm adds about 31 mV at 1.1 mA).

Liberty and Verilog. bovra/charlib.py (make liberty) characterises the converter on its extraction at the four corners on the buffer's grid (input slews 10, 30 and 60 ps, loads 5, 20 and 50 fF on out), with outp and outn ramped as a complement between vddio - 0.2 and vddio - 0.1 V, the levels that the buffer's logic check holds its outputs to, and bias held at vddio - 1.2 V. out is timed against the rails of vdd, the library's thresholds, because at ffhot it settles some tens of millivolts short of vdd. The typical corner's middle point gives 67.1 ps rising and 97.5 ps falling (the Verilog model's specify delays). They are longer than the bench's, whose buffer drives the converter with about twice that step. signoff's logic, liberty and arcs checks pass on both cells at all four corners (sign-off run of commit a57c451). The logic check holds the bias port at vddio - 1.2 V, since the track's extracted capacitance alone left the node singular at the operating point. The LEF gives out as a SIGNAL pin and outp and outn as analog inputs.

### The 1.32 V limit of the 1.2 V devices

A 1.2 V CMOS output passes its rails for a moment on its edges, as the input couples through the gate-drain capacitance. At ff, -40 C and vdd = 1.32 V the kit's own sg13g2_buf_4, driven by an sg13g2_inv_2 and loaded with 20 fF, takes its inner node 0.10 V above vdd and 0.08 V below vss, and its output 0.064 V above and 0.039 V below (benches/review/lv_rail_overshoot.sp, `make review` on commit 057a680). Its devices therefore see up to 1.42 V between two terminals against the plan's 1.32 V for sg13_lv devices. A converter whose output stage is sg13_lv will read a negative soa_margin_v at the vdd = 1.32 V step of ff and ffhot unless its edges are slowed or its output stage uses sg13_hv devices. This is recorded on the pending row cml_to_cmos_soa.

## Rules for parts not built yet

These come from the second review of the plan (R2-3 to R2-5 in the design review). Each stands on the pending list until its part is built.

### cml_to_cmos and demo_link benches

As cml_buffer does, within each process corner the benches also step iovdd (3.0 and 3.6 V), vdd (1.08 and 1.32 V) and temperature (-40 and 125 C) on their own and report the worst figure. Rate, duty and SOA are measured at both 200 mV and 1200 mV peak-to-peak differential at the pads, and each HBT's Vce is budgeted on its own.

### Maximum-rate method

Built as bovra/maxrate.py and used by cml_buffer: the output is sampled at the eye centre and every bit is compared with the sent PRBS7 pattern after a fixed latency, and any wrong bit fails that rate, whatever the eye shows. Its tests include a dropped-pulse case.
