# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit 8d430e2 (the termination, the three clamps, the pad pair, the secondary clamp, the CML bias cell and the CML buffer, with the six-cell slice array signed off in bovra.toml and pad_zap on the slice), running .ci/run whole under `taskset -c 0,1` with an empty HOME and a time stamp on every line of its output. Wall times are between the stamps of a step's first and last lines. Inside a sign-off run the checks and benches run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | apt-get and pip (packages cached on this machine) printed nothing before 18:44:30; 149 s `make` up to the slice array's rc netlist (eight cells, sixteen edge arrays, the slice array, LEF), 19 s the slice array's rc netlist (`make slice-rc`), 66 s Liberty at four corners and the Verilog delays |
| unit tests | 3 | 176 s pytest (366 tests and one listed miss, with the hand checks, the clamp generator's variants, cml_buffer's bench on the schematic and two zaps on the schematics), 4 s `make rails` with the track trace |
| bovra.toml: DRC, LVS, extraction of 12 cells and the slice array | 5 | eight cells and the slice array (drc 66 s, lvs 88 s, pex 87 s, lef 7 s, original 1 s, rebuilt 3 s) |
| bovra.toml: logic, liberty, arcs | 4 | logic 279 s: cml_buffer against its Verilog at four corners, and the benches of the other cells standing in; liberty 6 s and arcs 98 s on the committed Liberty of the four corners |
| bovra.toml: benches, 4 corners | 20 (pad_zap 4) | spec 1228 s: pad_zap 129, 155, 138 and 131 s at tt, ss, ff and ffhot (553 s), cml_buffer 431, 266, 252 and 246 s, with the termination's mismatch, the clamp, pad, secondary clamp, pad_path and bias benches beside them |
| characterisation, 2 cells, 4 corners | 3 | 66 s for the buffer, counted under the build |
| ring.toml: arrays and demonstrator | 14 | 91 s for sixteen edge arrays (drc 88 s, lvs 92 s, pex 91 s); the slice array is checked once, in bovra.toml |
| planted faults | 3 | 44 s, termination_halved, detector_resistor_open and pad_diode_wrong_rail |
| margin | 3 | |

The whole .ci/run took about 30 minutes (its output's first stamp 18:44:30, its last 19:14:13), against 866 s on commit 99bb8ea before the secondary clamp and pad_zap. pad_zap takes about 2.3 minutes a corner for ten zaps, each a transient of 300 ns on the flattened extractions of seven cells, over twice its planned 4 minutes for all corners. The spec check now takes 20.5 minutes, over the 20 minutes planned for every bench with the converter's included, so the converter's issue, which changes cml_buffer to bisect once a corner (R3-5), must also win back time here before its own bench is added. Every ngspice run has a passive OpenMP wait (OMP_WAIT_POLICY), which the Makefile exports, so signoff's own bench runs inherit it. `make compare` (the kit supply pads' leakage), `make review`, `make kitzap` and `make bondpad` are not part of CI.
