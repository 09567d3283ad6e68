# CI budget

CI has 60 minutes on a clean clone, on a machine that may have only two cores. The table holds each item of one CI pass against the plan's share. It was measured on 2026-12-20 on a clean clone of commit d6d8169 (bovra_termination, the three clamps and bovra_pad_pair), running .ci/run whole under `taskset -c 0,1` with an empty HOME and a time stamp on every line of its output. Wall times are between the stamps of a step's first and last lines. Inside a sign-off run the checks run side by side, so the per-check seconds in parentheses, read from each run's summary, overlap and do not add up to the run.

| item | plan (min) | measured |
|---|---|---|
| install and build | 5 | 8 s apt-get and pip (packages cached on this machine), 72 s `make` (five cells, ten edge arrays, the slice array, LEF) |
| unit tests | 3 | 32 s pytest (130 tests, with the clamps' and the pad pair's hand checks and stand-ins, and pad_path's extraction of the slice array), 2 s `make rails` |
| bovra.toml: DRC, LVS, extraction | 8 | five cells (drc 38 s, lvs 26 s, pex 34 s, lef 3 s, original 2 s) |
| bovra.toml: logic, arcs, Liberty re-simulation | 6 | logic 106 s, where the termination bench, the three clamps' ESD benches and pad_leak stand in at four corners; no Liberty yet |
| bovra.toml: benches, 4 corners | 15 | spec 135 s: termination with 30 mismatch samples, the twelve clamp benches and the four pad benches at four corners |
| characterisation, 2 cells, 4 corners | 6 | not built |
| ring.toml: arrays and demonstrator | 10 | 82 s for ten edge arrays and the slice array (drc 79 s, lvs 80 s, pex 79 s) |
| planted faults | 5 | 28 s, termination_halved, detector_resistor_open and pad_diode_wrong_rail |
| margin | 2 | |

The whole .ci/run took 360 s, 10% of the 60 minutes; the bovra.toml run took 163 s of it. pad_path, which signoff refuses (see signoff/pending), still runs its extraction of the slice array at each of the four corners inside the spec check (one such run took 12 s alone here, not pinned). `make compare` (the kit supply pads' leakage), `make review` and `make bondpad` are not part of CI. DRC of one cell or array takes 15 to 30 s on two cores, so the cells and arrays still to come remain the items to watch.
