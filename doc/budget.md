# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit 49ec5e9 (bovra_termination and the three clamps), running the steps of .ci/run one by one under `taskset -c 0,1` with an empty HOME; apt-get was not timed in that run. Wall times are for each step as a whole. Inside a sign-off run the checks run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | 2.8 s pip, 58.5 s `make` (four cells, eight edge arrays, LEF) |
| unit tests | 3 | 13.3 s pytest (90 tests, with the clamps' hand checks and stand-ins in ngspice), 2.5 s `make rails` |
| bovra.toml: DRC, LVS, extraction | 8 | four cells (drc 33 s, lvs 38 s, pex 47 s, lef 3 s, original 3 s) |
| bovra.toml: logic, arcs, Liberty re-simulation | 6 | logic 135 s, where the termination bench and the three clamps' ESD benches stand in at four corners; no Liberty yet |
| bovra.toml: benches, 4 corners | 15 | spec 139 s: termination with 30 mismatch samples and the twelve clamp benches at four corners |
| characterisation, 2 cells, 4 corners | 6 | not built |
| ring.toml: arrays and demonstrator | 10 | 64.0 s for eight edge arrays (drc 54 s, lvs 62 s, pex 62 s) |
| planted faults | 5 | 34 s, termination_halved and detector_resistor_open |
| margin | 2 | |

The whole bovra.toml run took 175.7 s and the timed steps 316 s, about 9% of the 60 minutes. The logic and spec checks lead: each clamp's power-up bench runs two transients over 1.1 ms on the extracted netlist, about 11 s a corner for bovra_clamp_lv under `signoff sim` (a single transient at 100 ns steps took 142 s at tt, not pinned to two cores). The hand checks for the hv and bus clamps came after the timed commit: five more cases, and pytest then took 19.6 s here without pinning. `make compare` (the kit supply pads' leakage, 25 s here without pinning) and `make review` are not part of CI. DRC of one cell or array still takes 15 to 30 s on two cores, so the cells and edge arrays still to come remain the items to watch.
