# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit 23d57af (the termination, the three clamps, the pad pair, the secondary clamp, the CML bias cell and the CML buffer, with the six-cell slice array signed off in bovra.toml and pad_zap on the slice, and cml_buffer bisecting its rate once a corner), running .ci/run whole under `taskset -c 0,1` with an empty HOME and a time stamp on every line of its output. Wall times are between the stamps of a step's first and last lines. Inside a sign-off run the checks and benches run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | apt-get and pip (packages cached on this machine) printed nothing before 22:55:39; 148 s `make` up to the slice array's rc netlist (eight cells, sixteen edge arrays, the slice array, LEF), 18 s the slice array's rc netlist (`make slice-rc`), 58 s Liberty at four corners and the Verilog delays |
| unit tests | 3 | 174 s pytest (386 tests and one listed miss, with the hand checks, the clamp generator's variants, cml_buffer's bench on the schematic and two zaps on the schematics), 5 s `make rails` with the track trace |
| bovra.toml: DRC, LVS, extraction of 12 cells and the slice array | 5 | eight cells and the slice array (drc 103 s, lvs 70 s, pex 89 s, lef 7 s, original 2 s, rebuilt 3 s) |
| bovra.toml: logic, liberty, arcs | 4 | logic 274 s: cml_buffer against its Verilog at four corners, and the benches of the other cells standing in; liberty 6 s and arcs 96 s on the committed Liberty of the four corners |
| bovra.toml: benches, 4 corners | 20 (cml_buffer 5, cml_to_cmos 6, pad_zap 4) | spec 944 s: cml_buffer 247, 194, 200 and 129 s at tt, ss, ff and ffhot (770 s against 1195 s before), pad_zap 126, 157, 133 and 120 s (536 s), with the termination's mismatch, the clamp, pad, secondary clamp, pad_path and bias benches beside them |
| characterisation, 2 cells, 4 corners | 3 | 58 s for the buffer, counted under the build |
| ring.toml: arrays and demonstrator | 14 | 88 s for sixteen edge arrays (drc 88 s, lvs 81 s, pex 81 s); the slice array is checked once, in bovra.toml |
| planted faults | 3 | 45 s, termination_halved, detector_resistor_open and pad_diode_wrong_rail |
| margin | 3 | |

The whole .ci/run took about 25 minutes (its output's first stamp 22:55:39, its last 23:20:27), against about 30 minutes on commit 8d430e2, when cml_buffer still bisected its rate at every step and amplitude. cml_buffer now runs 20 to 39 transients a corner where it ran 36 to 60, and the spec check fell from 1228 s to 944 s. Its four corners still span 770 s in all, beside the other benches on the same two cores, which is over its planned 5 minutes. A step that fails at the corner's rate is searched down from 1 Gb/s in about nine transients, and one or two steps a corner do, so most of what is left goes there. The times of each bench are the spans between the first and last files of its run folder. pad_zap takes about 2.2 minutes a corner for ten zaps, over twice its planned 4 minutes for all corners. The converter's bench is not written yet, so its 6 minutes are not measured. Every ngspice run has a passive OpenMP wait (OMP_WAIT_POLICY), which the Makefile exports, so signoff's own bench runs inherit it. `make compare` (the kit supply pads' leakage), `make review`, `make kitzap` and `make bondpad` are not part of CI.
