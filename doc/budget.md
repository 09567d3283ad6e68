# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit 99bb8ea (the termination, the three clamps, the pad pair, the CML bias cell and the CML buffer, with the five-cell slice array signed off in bovra.toml), running .ci/run whole under `taskset -c 0,1` with an empty HOME and a time stamp on every line of its output. Wall times are between the stamps of a step's first and last lines. Inside a sign-off run the checks run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | 2 s apt-get and pip (packages cached on this machine), 83 s `make` up to the slice array's rc netlist (seven cells, fourteen edge arrays, the slice array, LEF), 10 s the slice array's rc netlist (`make slice-rc`), 41 s Liberty at four corners and the Verilog delays |
| unit tests | 3 | 106 s pytest (328 tests, with the hand checks, the clamp generator's variants and cml_buffer's bench on the schematic), 3 s `make rails` with the track trace |
| bovra.toml: DRC, LVS, extraction of 12 cells and the slice array | 5 | seven cells and the slice array (drc 48 s, lvs 54 s, pex 52 s, lef 3 s, original 3 s, rebuilt 3 s) |
| bovra.toml: logic, liberty, arcs | 4 | logic 158 s: cml_buffer against its Verilog at four corners, and the benches of the other cells standing in; liberty 4 s and arcs 60 s on the committed Liberty of the four corners |
| bovra.toml: benches, 4 corners | 24 | spec 545 s: cml_buffer's steps of iovdd and temperature lead; the termination with mismatch, the clamp, pad, pad_path and bias benches |
| characterisation, 2 cells, 4 corners | 3 | 41 s for the buffer, counted under the build |
| ring.toml: arrays and demonstrator | 10 | 51 s for fourteen edge arrays (drc 47 s, lvs 50 s, pex 50 s); the slice array is checked once, in bovra.toml |
| planted faults | 3 | 25 s, termination_halved, detector_resistor_open and pad_diode_wrong_rail |
| margin | 3 | |

The whole .ci/run took 866 s, 14 minutes of the 60; the bovra.toml run took 570 s of it. The run of commit 2e14d5b, which also checked the slice array in ring.toml, took 910 s. The run of commit c67b97c, before this issue, took 1393 s with a spec check of 960 s. The causes of the difference were not measured, so the shares are read against the slower figure. Every ngspice run has a passive OpenMP wait (OMP_WAIT_POLICY), which the Makefile exports, so signoff's own bench runs inherit it; without it, three runs side by side on two cores took 209 s where they take 9 s. `make compare` (the kit supply pads' leakage), `make review` and `make bondpad` are not part of CI.
