# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-21 on a clean clone of commit 45a7ae5 (the termination, the three clamps, the pad pair, the secondary clamp, the CML bias cell and the CML buffer, with the six-cell slice array signed off in bovra.toml, every bench that has a device with a voltage limit reporting its SOA margin, and the converter's sources and tests but not the converter itself in the sign-off), running .ci/run whole under `taskset -c 0,1` with an empty HOME and a time stamp on every line of its output. Wall times are between the stamps of a step's first and last lines. Inside a sign-off run the checks and benches run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | apt-get and pip (packages cached on this machine) printed nothing before 03:43:03; 143 s `make` up to the slice array's rc netlist (eight cells, sixteen edge arrays, the slice array, LEF), 19 s the slice array's rc netlist (`make slice-rc`), 65 s Liberty at four corners and the Verilog delays |
| unit tests | 3 | 314 s pytest (458 tests and one listed miss, with the hand checks, the clamp generator's variants, cml_buffer's and cml_to_cmos's benches on the schematics, two zaps on the schematics and the SOA margins of two clamp benches), 2 s `make rails` with the track trace |
| bovra.toml: DRC, LVS, extraction of 12 cells and the slice array | 5 | eight cells and the slice array (drc 69 s, lvs 79 s, pex 83 s, lef 4 s, original 3 s, rebuilt 4 s) |
| bovra.toml: logic, liberty, arcs | 4 | logic 302 s: cml_buffer against its Verilog at four corners, and the benches of the other cells standing in; liberty 5 s and arcs 91 s on the committed Liberty of the four corners |
| bovra.toml: benches, 4 corners | 20 (cml_buffer 5, cml_to_cmos 6, pad_zap 4) | spec 729 s: cml_buffer 159, 128, 118 and 79 s at tt, ss, ff and ffhot (484 s), pad_zap 84, 106, 84 and 73 s (347 s), the clamp benches' SOA margins from their waveforms (each HBM bench 22 to 25 s a corner) and the termination, pad, secondary clamp, pad_path and bias benches beside them; cml_to_cmos is not in the sign-off yet |
| characterisation, 2 cells, 4 corners | 3 | 65 s for the buffer, counted under the build; the converter is not characterised yet |
| ring.toml: arrays and demonstrator | 14 | 51 s for sixteen edge arrays (drc 51 s, lvs 49 s, pex 49 s); the slice array is checked once, in bovra.toml |
| planted faults | 3 | 27 s, termination_halved, detector_resistor_open and pad_diode_wrong_rail |
| margin | 3 | |

The whole .ci/run took about 23 minutes (its output's first stamp 03:43:03, its last 04:05:37). On commit ea20601, with the same items and other simulations sharing the machine, it took about 27 minutes (spec 1022 s, logic 336 s). The times of each bench are the spans between the first and last files of its run folder. Every ngspice run has a passive OpenMP wait (OMP_WAIT_POLICY), which the Makefile exports, so signoff's own bench runs inherit it. `make compare` (the kit supply pads' leakage), `make review`, `make kitzap` and `make bondpad` are not part of CI.

cml_to_cmos does not fit its share yet. Run by hand on the three cells' schematics with every step (commit 0ee974b), one corner took 451 to 1020 s on one core and 34 to 63 transients, 26 to 50 of them PRBS7, where its share is 7 minutes for four corners on two cores. Most of it is PRBS7 at the low rates that the steps fall to (6 to 13 Gb/s), each 20 to 42 ns of simulated time. From these times, adding it as it stands would take CI past 50 minutes by our estimate (not run). The unit tests run it at tt alone on the schematics, in about 150 s.
