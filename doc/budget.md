# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit 5f5039f (the termination, the three clamps, the pad pair, the CML bias cell and the CML buffer), running .ci/run whole under `taskset -c 0,1` with an empty HOME and a time stamp on every line of its output. Wall times are between the stamps of a step's first and last lines. Inside a sign-off run the checks run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run. The commit after it changes only which bias-cell netlist cml_buffer reads (the extraction in place of the schematic) and the docs; its own CI run is in the closing note.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | 7 s apt-get and pip (packages cached on this machine), 110 s `make` up to the Liberty run (seven cells, fourteen edge arrays, the slice array, LEF), 52 s Liberty at four corners and the Verilog delays |
| unit tests | 3 | 103 s pytest (191 tests, with the hand checks, the stand-ins, pad_path's extraction and cml_buffer's bench on the schematic), 3 s `make rails` |
| bovra.toml: DRC, LVS, extraction | 8 | seven cells (drc 55 s, lvs 25 s, pex 54 s, lef 4 s, original 3 s, rebuilt 4 s) |
| bovra.toml: logic, arcs, Liberty re-simulation | 6 | logic 132 s: cml_buffer against its Verilog at four corners, and the benches of the other six cells standing in; arcs and liberty are not run (N/A: the locked corners carry no Liberty) |
| bovra.toml: benches, 4 corners | 15 | spec 660 s: cml_buffer alone is about 170 transients over its corners and steps; the termination with mismatch, the clamp, pad and bias benches |
| characterisation, 2 cells, 4 corners | 6 | 52 s, counted under the build |
| ring.toml: arrays and demonstrator | 10 | 87 s for fourteen edge arrays and the slice array (drc 85 s, lvs 84 s, pex 83 s) |
| planted faults | 5 | 31 s, termination_halved, detector_resistor_open and pad_diode_wrong_rail |
| margin | 2 | |

The whole .ci/run took 1057 s, 18 minutes of the 60; the bovra.toml run took 691 s of it, and its spec check is now the item that exceeds its share (11 minutes against 15 for all benches, led by cml_buffer's steps of iovdd and temperature). Before every ngspice run was given a passive OpenMP wait (OMP_WAIT_POLICY), three runs side by side on two cores took 209 s where they take 9 s, and two CI runs of earlier commits were stopped here after more than half an hour in the spec check; the Makefile exports the setting, so signoff's own bench runs inherit it. `make compare` (the kit supply pads' leakage), `make review` and `make bondpad` are not part of CI.
