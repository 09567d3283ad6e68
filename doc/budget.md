# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit 8af6509 (bovra_termination at 20 um), running the steps of .ci/run under `taskset -c 0,1` with an empty HOME. Wall times are for each step as a whole. Inside a sign-off run the checks run side by side, so the per-check seconds in parentheses, read from each report.json, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | 5.9 s packages, 12.0 s `make` (one cell, two edge arrays, LEF) |
| unit tests | 3 | 7.6 s pytest (65 tests), 0.4 s `make rails` |
| bovra.toml: DRC, LVS, extraction | 8 | one cell (drc 15.8 s, lvs 1.1 s, pex 6.3 s, lef 0.2 s, original 0.2 s) |
| bovra.toml: logic, arcs, Liberty re-simulation | 6 | logic 18.9 s, where the termination bench stands in; no Liberty yet |
| bovra.toml: benches, 4 corners | 15 | spec 18.9 s, termination at four corners and 30 mismatch samples |
| characterisation, 2 cells, 4 corners | 6 | not built |
| ring.toml: arrays and demonstrator | 10 | 14.9 s for two edge arrays (drc 14.0 s, lvs 1.9 s, pex 1.6 s) |
| planted faults | 5 | 6.7 s, termination_halved |
| margin | 2 | |

The whole bovra.toml run took 26.9 s and the whole pass 67.8 s, about 2% of the 60 minutes. Every item stands far inside its share for now. DRC of one cell or one array took about 15 s on two cores, so the twelve cells and their edge arrays still to come are the items to watch.
