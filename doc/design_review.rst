Design review
=============

The plan had one review before any design work (findings DR-1 to DR-13), a second one by reading the plan and the specification (cases R2-1 to R2-5), and a third once the first release's cells were in (R3-1 to R3-5). Each row gives the failing case, its severity, the fix, and the test or run that covers it. "Not covered yet" names the cell or issue that will cover it.

The runs named in the rows:

- CI run: ``.ci/run`` on a clean clone of commit 8d430e2 under ``taskset -c 0,1`` with an empty HOME (2026-12-20), which runs the unit tests, ``make rails``, ``signoff run signoff/bovra.toml`` and ``signoff run signoff/ring.toml``.
- Old-buffer LVS: ``signoff run --only lvs`` on a configuration naming the five-cell slice array bovra_slice, built with bovra_cml_buffer as it stood at commit ef67126 (2026-12-20).
- ``make review``: the reviews' stand-in decks (benches/review), on commit 8d430e2 (2026-12-20).
- ``make kitzap``: pad_zap's zaps on two of the kit's sg13g2_IOPadIn beside its IOPadIOVdd at tt, on commit 8d430e2 (2026-12-20).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A plain npn13G2 tail leaves the off-side pair transistor and the tail sharing the whole 3.6 V supply, 1.79 V Vce at ff and ffhot against vce_max 1.6 V.
     - serious
     - Degeneration and loads drop at least 0.8 V outside the two HBTs; vcm tracks iovdd and Vbe; SOA margin on every bench.
     - bovra_cml_buffer's tail drops 0.45 of (iovdd - Vbe) in its emitter resistor, and bovra_cml_bias holds vcm at iovdd less 3/17 of it, so the off-side HBT's Vce stays under 1.6 V at -40 C and the tail's at 3.6 V. cml_buffer reports each HBT's margin (bovra/soa.py) over every run at 200 mV and 1200 mV: the least is 0.059 V, the pair device on inn at ff process and 125 C (``signoff sim`` on the extractions). R2-4 showed the 0.8 V rule alone was not enough. Every other bench with a device that has a voltage limit now prints its margin too (datasheet, Safe operating area); three read just under 0 V at ff or ffhot, where vdd or vddio equals its devices' limit, and stay pending.
   * - DR-2
     - A pad-to-pad zap puts 3.6 to 3.8 V of reverse Vbe on the input HBTs, and the VBIC model shows no current.
     - serious
     - Two diodes in series each way between inp and inn in bovra_secondary_clamp; pad_zap checks the HBT junctions.
     - bovra_secondary_clamp puts two 21.1 um dpantenna strips in series each way between inp and inn. pad_zap's pad-to-pad zaps on the extracted slice hold the input pair's reverse Vbe to 1.24 to 1.53 V over the four corners, against 1.6 V (CI run). tests/test_zap.py holds the reverse-Vbe limit just past and just inside 1.6 V.
   * - DR-3
     - No ESD bus clamp; a positive zap to iovss waits for D1's 12 V breakdown and puts 13 to 16 V on the pad.
     - serious
     - bovra_clamp_bus beside every pad pair, with its own benches.
     - bovra_clamp_bus, esd to iovss, 60 um wide: clamp_bus_esd (348 mA at ss), clamp_bus_power and clamp_bus_leak pass at their corners in signoff/bovra.toml, but for clamp_bus_leak_soa at ff and ffhot (pending, a device across a rail at its limit); clamp_bus_overshoot (5.17 V at ss, CI run of 302cde4) and clamp_bus_hold pass at four corners in the CI run, with the locked reason that the zap meets an unpowered part. The slice array bovra_slice (bovra_clamp_bus, bovra_pad_pair, bovra_termination, bovra_secondary_clamp, bovra_cml_bias, bovra_cml_buffer) passes DRC and LVS in signoff/bovra.toml in the CI run.
   * - DR-4
     - Arrays holding kit I/O cells cannot pass LVS, because the substrate joins vss and iovss.
     - serious
     - Edge arrays with kit fillers are DRC-only, with a rail trace standing in; every Bovra cell ties the substrate to iovss only.
     - bovra_termination and the three clamps tie their substrate to iovss alone and pass LVS in signoff/bovra.toml. Both termination edge arrays (with sg13g2_Filler200) passed DRC and also LVS in signoff/ring.toml, since the 1 um filler's vss tie has no via to a rail, so no 'tool:' row was needed for them. ``make rails`` traces every rail across both arrays; tests/test_railtrace.py holds a broken rail, a short and a missing GDS. The edge arrays of the three clamps passed DRC and LVS in the same way, after the clamp's ties were kept 0.8 um from its sides, clear of the NWell and pSD that the filler's guard rings reach into a neighbour, and so do the pad pair's and the secondary clamp's. The slice array bovra_slice passes LVS in signoff/bovra.toml, and ``make rails`` traces the rails across it too (CI run).
   * - DR-5
     - TopMetal2 above 132.5 um was full with a 10 um esd track and its TM2.bR space; a bias track running edge to edge makes the mirror's input and output one net.
     - serious
     - esd as two 5 um tracks, a vcm track, the bias track carries a voltage and the mirror splits it.
     - DRC of both termination edge arrays holds the esd, vcm, pad, shield and input tracks (Ring geometry, track table confirmation). DRC and LVS of the slice array bovra_slice hold every track of the six built slice cells, the bias track from bovra_cml_bias through bovra_cml_buffer among them, and ``make rails`` traces each track from its first user to its last (CI run). The old-buffer LVS failed ("port bias lacks 1 npn13g2 base"), since that buffer started the bias track at its own stack; tests/test_railtrace.py holds a track that stops at a middle cell's edge, a short between two tracks, a floating shield piece and a missing GDS. The mirror is not covered yet (bovra_bias_mirror).
   * - DR-6
     - The antenna-diode models hide the pad junction capacitance above 1 GHz behind kilo-ohms of series resistance.
     - serious
     - pad_cap by C-V at 10 MHz with a hand check; explicit junction capacitors in high-speed benches; ESD benches use the kit's ESD-diode model.
     - pad_cap passes at all four corners (at most 144.9 fF at ss against 150, signoff sim on commit 5499dec). tests/test_pad_cap_hand.py compares it at tt with the bond-pad model, the extracted wiring, each diode's junction from its extracted w and l with the kit's area and sidewall coefficients, and R_ESD's pad-end capacitance from the kit's rppd card: within 2%. pad_zap replaces every antenna diode by the kit's 2 kV ESD diode scaled by perimeter (bovra/zap.py, tests/test_zap.py). The explicit junction capacitors are not covered yet (the demonstrator's high-speed bench).
   * - DR-7
     - The kit's bond-pad model is empty, so "with bond pad" added 0 fF.
     - moderate
     - Own bond-pad model from a klayout-pex extraction of the kit's bondpad PCell.
     - models/bovra_bondpad.lib (24.57 fF, a 70 um TopMetal2 square) from ``make bondpad``; tests/test_bondpad.py holds it above the 15.84 fF parallel plate and within 10% of plate plus edge fringe (26.45 fF). pad_cap includes it.
   * - DR-8
     - CI did not fit 60 minutes on 2 cores.
     - serious
     - Edge arrays use the kit's 1 um filler; bisection for maximum rate; a measured per-item budget.
     - The edge arrays use sg13g2_Filler200; the CI budget note holds the run on two cores. cml_buffer finds its maximum rate by bisection over whole Gb/s (bovra/maxrate.py, tests/test_maxrate.py).
   * - DR-9
     - Full-length tracks load the high-speed nodes with 20 to 80 fF of stubs.
     - moderate
     - Fixed slice order; a signal track exists only between its users; an iovss shield between the signal groups.
     - ``BovraRing.tracks_of`` draws each track only between its users and the shield where both groups meet; the termination's extracted wiring is 31.9 fF on padp and 31.7 fF on padn. In bovra_pad_pair the pad and input tracks start at each pad's own stack, not at the cell's left edge. Maximum rate is not covered yet.
   * - DR-10
     - The pad ESD path crosses the rails on thin metal, about 0.8 V at 1.33 A that no clamp bench sees.
     - moderate
     - pad_path bench on an rc extraction with a resistance limit.
     - pad_path_resistance passes in the CI run: benches/pad_path.py gives 0.900 and 0.912 ohm for padp and padn (limit 1.0) on the slice array's rc netlist, where Dp is a short and the bus clamp's fingers are joined. Magic's rc extraction stops on a flattened dantenna, so the netlist is the project's own (``make slice-rc``: Magic's rc extraction of the array without its Dn strips, with the Dn diodes of its c extraction put back), which signoff's pex check matches against the slice netlist. tests/test_pad_path.py checks the method on a netlist worked by hand.
   * - DR-11
     - A MIM detector capacitor does not fit under the rails, and the termination's 0.12 pF does not decouple the centre tap.
     - moderate
     - sg13_hv_nmos gate capacitors under the rails; a wider termination with a real decoupling capacitor.
     - bovra_termination has 5.6 pF of sg13_hv_nmos gate under the iovss and iovdd rails, held by the own row termination_decoupling (at least 3.2 pF). bovra_clamp_lv's detector is 2.79 pF of sg13_hv_nmos gate and about 350 kohm of rppd under the iovss and iovdd rails; clamp_lv_esd, clamp_lv_power and clamp_lv_hbm pass at four corners, and tests/test_clamp_hand.py holds the time constant to the drawn R and C. bovra_clamp_hv and bovra_clamp_bus use the same detector, with the same benches at their own voltages and the same hand check.
   * - DR-12
     - CLASS PAD CORNER is not valid LEF; OpenROAD stops with LEFPARS-1 and ODB-0292 and the lef check does not notice.
     - moderate
     - CLASS PAD SPACER on sg13g2_cornerSite; a test reads every LEF in OpenROAD.
     - tests/test_lef.py reads every committed LEF in OpenROAD and fails on any error or warning; a CLASS PAD CORNER LEF and a garbled LEF are among its cases.
   * - DR-13
     - Rebuilt views overwrote the committed ones, and a failed corner left stale Liberty.
     - moderate
     - Build into build/ and compare; the characteriser fails and leaves no file on any failed run.
     - The [[rebuilt]] entry compares lef/ with build/lef/, and the LEF writer leaves no file on a failure (tests/test_lef.py). bovra/charlib.py writes build/liberty/bovra_CORNER.lib and [[rebuilt]] compares it with liberty/; it removes any earlier file first and exits non-zero leaving none when a run fails, does not converge or misses a measure (tests/test_charlib.py: a missing measure, a garbled one, an aborted run, an empty output, a missing netlist). Every ngspice run has a folder of its own with its own copy of the kit's start-up file, since two runs in one folder once read a half-copied file under load; tests/test_charlib.py runs two workers on one corner. signoff's liberty and arcs checks re-simulate the committed Liberty at the four corners in the CI run, within 0.18 ps of every table point they take.

Second review
-------------

Each case was run as one stand-in circuit at one corner with ``make review``. Where the block a case touches is not built yet, its rule is written into the part's description in the datasheet and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 22 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - With iovdd grounded and iovss floating, a positive pad zap also runs through R_ESD and the input HBT's base-collector junction into iovdd. The stand-in (kit ESD diodes, ideal 6 V bus clamp, DC to 1.33 A) put 34.6 mA into the junction at an 8.57 V pad with Dp as 30 kit 2 kV diodes, and 63.8 mA at a 15.43 V pad with one, while the secondary clamp's upper diode to esd carried about 1 uA. With one 2 kV Dp, returning that diode to iovdd cut the current only to 42.3 mA, at a 15.35 V pad (``make review``).
     - serious
     - pad_zap adds pad-to-iovdd zaps of both signs and bounds HBT junction current as well as voltage; where the secondary clamp returns is settled with that bench.
     - bovra_secondary_clamp returns its upper diodes to iovdd, and R_ESD is 294 ohm. pad_zap runs both signs from each pad to iovdd and bounds the HBT current by its own row, pad_zap_hbt_current (3.5 mA per emitter). The positive pad-to-iovdd zaps still stop just past that limit at tt, ff and ffhot (3.56 to 3.64 mA), so the row is pending; the zap study in the datasheet shows the trade against the node capacitance.
   * - R2-2
     - The termination sits ahead of R_ESD, so vcm follows a positive zap through 50 ohm. In the stand-in, vcm reached 7.07 V within 0.4 ns and an emitter follower on vcm saw 3.77 V of reverse Vbe. The termination's decoupling gate sees the same voltage.
     - serious
     - A series rppd and a small clamp between vcm and every HBT of bovra_cml_bias; pad_zap includes the termination and the bias cell.
     - bovra_cml_bias puts no HBT on vcm: vcm reaches only the divider's rppd segments, so the series rppd and clamp have nothing to guard. pad_zap holds the termination and the bias cell in the zapped circuit: the bias cell's devices stay inside their limits, but the termination's decoupling gate sees 8.8 to 9.6 V against 6.0 V in a positive pad-to-iovss zap, which fails pad_zap_junctions (pending). The fix lies in bovra_termination.
   * - R2-3
     - 3.0 V iovdd is simulated only hot and -40 C only at 3.6 V. Two stand-in emitter followers shift to 1.02 to 1.04 V at 3.0 V and -40 C, 0.29 V below the lowest simulated level (1.31 V at ss). The case's own figures at -40 C were high, as Vbe there is 0.87 to 0.89 V.
     - moderate
     - Within each process corner, the buffer, converter and demonstrator benches step iovdd, vdd and temperature on their own and report the worst figure.
     - cml_buffer steps iovdd (3.0 and 3.6 V) and temperature (-40 and 125 C) on their own at each corner and reports the worst figure; vdd reaches no device of the buffer or its bias cell. cml_to_cmos steps iovdd, vdd (1.08 and 1.32 V) and temperature on their own at each corner and reports the worst (signoff run of commit 35e4739). demo_link is not built.
   * - R2-4
     - The rows name no input amplitude. In the stand-in pair at 3.6 V and 125 C, the tail's Vce reached 1.72 V at 1200 mV peak-to-peak against 1.6 V, and 1.49 V at 200 mV, so the 0.8 V rule bounds the sum and not each Vce.
     - serious
     - Rate, duty and SOA at both 200 mV and 1200 mV peak-to-peak differential at the pads, worst reported; each HBT's Vce budgeted on its own.
     - cml_buffer runs rate and SOA at both amplitudes and reports the worse, with each device's terminal voltages judged on their own. cml_to_cmos runs rate, duty and SOA at both amplitudes in every condition (signoff run of commit 35e4739). demo_link is not built.
   * - R2-5
     - The maximum-rate method looks only at the eye, so a converter that swallows isolated bits can still show an open eye and pass a rate above its true limit. This held by reading the plan's definition; no simulation serves until the method exists.
     - serious
     - Sample at the eye centre and compare every bit with the sent PRBS7 after a fixed latency; any wrong bit fails that rate; a dropped-pulse test case.
     - bovra/maxrate.py samples every bit of the second pass at the eye centre after the measured delay and fails a rate on any wrong bit; tests/test_maxrate.py holds a dropped pulse, an inverted output, an eye that never opens and eyes just past each limit.

Third review
------------

The plan for the step after the first release's cells was read against the requirements, the locked rows and the built cells, and the second review's stand-in decks were run again (``make review``).

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 22 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - The kit's ESD-diode model scales its series resistance by area alone, so one 2 kV diode drops about 12 V at 1.33 A; in the R2-1 stand-in with one 2 kV Dp the pad reached 15.4 V and the base-collector junction carried 63.8 mA.
     - serious
     - Scale the 2 kV subcircuit by junction perimeter and say it is pessimistic; run the same zaps on the kit's sg13g2_IOPadIn beside ours; size Dp, Dn, R_ESD and the secondary clamp together within pad_capacitance.
     - pad_zap scales the 2 kV subcircuit by perimeter and says it is pessimistic; ``make kitzap`` runs the same zaps on two sg13g2_IOPadIn beside the kit's IOPadIOVdd, and the datasheet puts both side by side. The failing zap is recorded: pad_zap_junctions stays pending with its figures.
   * - R3-2
     - The zap transient stops converging once an HBT base-collector junction carries about 50 mA, and the thermal node runs away with self-heating on.
     - serious
     - selft = 0 on every npn13G2 in the zap; a zap ends with a negative margin once an HBT junction passes its current limit; the stand-in shown to complete first.
     - pad_zap runs every npn13G2 at selft = 0 and stops a zap once an HBT's current per emitter passes 3.5 mA. Every zap that was not stopped ran its full 300 ns at all four corners, and the stand-in's point 6 runs every zap to 300 ns with no stop (``make review``).
   * - R3-3
     - Two stacked followers with collectors on iovdd put 1.65 to 1.98 V on the lower follower's Vce at every corner, and sources mirrored from the bias track keep 0.1 to 0.27 V of headroom.
     - serious
     - One follower a side, or the second follower's collector on the first one's emitter; sources biased apart where needed; a Vce and headroom budget before layout.
     - The converter as built has one follower a side over a resistor, with its collector on fc below iovdd, after a gain pair whose bases sit on dividers to 0.85 of outp and outn, with degenerated sinks that a feed-forward from the follower emitters sets and a common-mode loop trims. Its budget (datasheet, bovra_cml_to_cmos, from benches/review/cml_to_cmos_budget.py on commit 35e4739) gives at most 1.45 V of pair Vce and 1.40 V of follower Vce at 3.0 V and -40 C and at 3.6 V and 125 C. The sinks and the loop's source run out of headroom at the extremes of the swing (-0.08 to -0.27 V), which the budget states. The bench's transients take the pair's Vce past 1.6 V on the edges at ff and ffhot; those figures and the others that miss stand on the pending list.
   * - R3-4
     - bovra_filler_10 and bovra_corner have ports but no Verilog and no bench, so the logic check stops on them, and one fixed filler track set fits no place in the slice.
     - serious
     - A bench, a reason and a row for each; the filler's track set a generator parameter.
     - Not covered yet: bovra_filler_10 and bovra_corner (pending rows filler_height and corner_size). The track trace stops on any cell outside the slice until it learns them.
   * - R3-5
     - CI took 1300 s on two cores with seven cells, the spec check 960 s of it, over the share planned for all benches.
     - serious
     - Bisect once in each corner and check every other step and amplitude with one PRBS7 at that rate; re-split the budget from measured items.
     - cml_buffer and cml_to_cmos bisect once in each corner, at the corner itself at 200 mV, and check every step and the 1200 mV input with one PRBS7 at that rate, searching below it only where one fails, in steps down of 1, 2, 4 and so on and then by bisection (bovra.maxrate.worst_rate). cml_buffer's figures did not change at any corner (sign-off run of commit a57c451). The CI budget note holds the CI run's items on two cores.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 22 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U-1
     - The slice's pads saw about 145 ohm: the pad pair's wiring lay in series with legs sized for the cell alone.
     - serious
     - Wider track stacks; legs sized for the path from the pads.
     - termination_resistance, read by slice_termination: 95.6 to 104.6 ohm.
   * - U-2
     - The Liberty gave no input pin capacitance, so a timing tool loaded the buffer's outputs with 0 pF where the converter hangs on them.
     - serious
     - Charge over swing for every input pin at each corner.
     - tests/test_liberty_pincap.py; signoff's arcs check.
