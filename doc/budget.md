# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-21 on a clean clone of commit a57c451 (the termination, the three clamps, the pad pair, the secondary clamp, the CML bias cell, the CML buffer and the converter, with the seven-cell slice array signed off in bovra.toml), running .ci/run whole under `taskset -c 0,1` with an empty HOME and a time stamp on every line of its output. That commit capped cml_to_cmos's PRBS7 runs at a fifth of a unit interval; 69e0c22 puts the tenth back, after a run at ff stopped with "timestep too small" under the fifth in another sign-off run. Wall times are between the stamps of a step's first and last lines. Inside a sign-off run the checks and benches run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | apt-get and pip (packages cached on this machine) up to 07:57:32; 161 s `make` up to the slice array's rc netlist (nine cells, eighteen edge arrays, the slice array, LEF), 19 s the slice array's rc netlist (`make slice-rc`), 228 s Liberty of two cells at four corners and the Verilog delays |
| unit tests | 3 | 333 s pytest (469 tests and one listed miss, with the hand checks, the clamp generator's variants, cml_buffer's and cml_to_cmos's benches on the schematics, two zaps on the schematics and the SOA margins of two clamp benches), 6 s `make rails` with the track trace |
| bovra.toml: DRC, LVS, extraction of 12 cells and the slice array | 5 | nine cells and the slice array (drc 92 s, lvs 67 s, pex 90 s, lef 6 s, original 3 s, rebuilt 2 s) |
| bovra.toml: logic, liberty, arcs | 4 | logic 358 s: cml_buffer and cml_to_cmos against their Verilog at four corners, and the benches of the other cells standing in; liberty 6 s and arcs 100 s on the committed Liberty of the four corners |
| bovra.toml: benches, 4 corners | 20 (cml_buffer 5, cml_to_cmos 6, pad_zap 4) | spec 3105 s: cml_to_cmos 1169, 720, 1416 and 787 s at tt, ss, ff and ffhot (36, 23, 36 and 23 transients), cml_buffer 211, 156, 160 and 141 s, pad_zap 109, 148, 146 and 123 s, the clamp benches' SOA margins from their waveforms and the termination, pad, secondary clamp, pad_path and bias benches beside them |
| characterisation, 2 cells, 4 corners | 3 | 228 s, counted under the build |
| ring.toml: arrays and demonstrator | 14 | 94 s for eighteen edge arrays (drc, lvs and pex side by side); the slice array is checked once, in bovra.toml |
| planted faults | 3 | 47 s, termination_halved, detector_resistor_open and pad_diode_wrong_rail |
| margin | 3 | |

The whole .ci/run took about 67 minutes (its output's first stamp 07:57:31, its last 09:04:16), over the 60 minutes, and exited 2: bovra.toml ended SIGNOFF FAIL only because the pending row cml_to_cmos_current had nothing left under it, which the commit that adds this note removes. The last two stops landed with CI passes of 912 and 1032 s, in a period when this machine's two-core runs took about 23 to 27 minutes. If that ratio holds, this run would take about 45 minutes there (an estimate, not run). The times of each bench are the spans between the first and last files of its run folder. Every ngspice run has a passive OpenMP wait (OMP_WAIT_POLICY), which the Makefile exports, so signoff's own bench runs inherit it. The stand-in rules (bovra/rules_standin.py, `make rules`) came after that run. On nine cells, eighteen edge arrays and the slice array they took 39 s with their default two jobs (`time make rules` in the working tree on eight cores, 2026-12-24), and their unit tests add about 50 s to pytest; neither was timed on two cores. `make compare` (the kit supply pads' leakage), `make review`, `make kitzap` and `make bondpad` are not part of CI.

cml_to_cmos does not fit its share. Its share is 7 minutes for four corners on two cores. In the CI run above its corners took 720 to 1328 s each, side by side with the other benches, and in `signoff sim signoff/bovra.toml cml_to_cmos` on commit 69e0c22, one corner a core, 741 s (ss) to 1638 s (ff), 23 to 36 transients each. Every transient carries the three extracted cells, about 4000 to 9000 time points at about 6 ms a point. The composite run of each condition holds the delay, the duty and the current, and a point is searched downward from the corner's rate only where it fails, so most of the cost is the fourteen PRBS7 points of a corner (seven conditions at two amplitudes). What was tried to cut it, and why it stayed: a reltol of 1e-3 or 3e-4 stops the bias cell's replica HBT with "timestep too small"; KLU was a quarter faster but every corner's first operating point warned of a singular matrix, which the log check refuses; a fifth of a unit interval on PRBS7 stopped a run at ff; a larger trtol saved 15% of the points.
