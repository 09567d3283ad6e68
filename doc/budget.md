# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit b162cbc (bovra_termination and bovra_clamp_lv), running the steps of .ci/run one by one under `taskset -c 0,1` with an empty HOME; apt-get was not timed in that run. Wall times are for each step as a whole. Inside a sign-off run the checks run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | 2.5 s pip, 27.5 s `make` (two cells, four edge arrays, LEF) |
| unit tests | 3 | 11.3 s pytest (79 tests, with the clamp's hand checks in ngspice), 0.7 s `make rails` |
| bovra.toml: DRC, LVS, extraction | 8 | two cells (drc 28 s, lvs 3 s, pex 13 s, lef 1 s, original 1 s) |
| bovra.toml: logic, arcs, Liberty re-simulation | 6 | logic 109 s, where the termination bench and clamp_lv_esd stand in at four corners; no Liberty yet |
| bovra.toml: benches, 4 corners | 15 | spec 108 s: termination with 30 mismatch samples, clamp_lv_esd, clamp_lv_power, clamp_lv_hbm and clamp_lv_leak at four corners |
| characterisation, 2 cells, 4 corners | 6 | not built |
| ring.toml: arrays and demonstrator | 10 | 33.1 s for four edge arrays (drc 32 s, lvs 17 s, pex 16 s) |
| planted faults | 5 | 28 s, termination_halved and detector_resistor_open |
| margin | 2 | |

The whole bovra.toml run took 137.9 s and the timed steps 213 s, about 6% of the 60 minutes. The whole of .ci/run, apt-get included, took 3 min 15 s on the same two cores from an earlier clone of the same commit. The logic and spec checks now lead: clamp_lv_power's two transients over 1.1 ms on the extracted netlist take about 11 s a corner, after its step was set to a fiftieth of each ramp (a single transient at 100 ns steps took 142 s at tt under `signoff sim`, not pinned to two cores). DRC of one cell or array still takes about 15 s on two cores, so the cells and edge arrays still to come remain the items to watch.
