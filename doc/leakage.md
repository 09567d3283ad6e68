# Standby leakage beside the kit's supply pads

The Bovra clamps set against the kit's own supply pads on the same rails, with the same bench at the same corners (tt 25 C, ss 125 C, ff -40 C, ffhot 125 C, each at its vdd and vddio).

The Bovra figures are from `signoff run signoff/bovra.toml` on 2026-12-20 on the rc extractions. The kit figures are from `make compare` (bovra/kitleak.py) on the same day: each kit pad is put under a subcircuit with the clamp's name and ports, with the kit resistors' sub! tied to iovss, and the clamp's leakage deck runs on it unchanged, on the kit's SPICE netlist of sg13g2_io, which holds no wiring. Currents in nA.

| cell | rails | bench | tt | ss | ff | ffhot |
|---|---|---|---|---|---|---|
| bovra_clamp_hv | iovdd to iovss | clamp_hv_leak | 0.111 | 10.5 | 0.013 | 217 |
| bovra_clamp_bus | esd to iovss | clamp_bus_leak | | | | 246 |
| sg13g2_IOPadIOVdd (kit) | iovdd to iovss | clamp_hv_leak | 0.082 | 7.69 | 0.617 | 55.9 |
| bovra_clamp_lv | vdd to vss | clamp_lv_leak | 53.8 | 408 | 15.0 | 13,040 |
| sg13g2_IOPadVdd (kit) | vdd to iovss | clamp_lv_leak | 0.015 | 5.35 | 0.0005 | 34.9 |

clamp_bus_leak is measured at ffhot only, as its one row asks.

The hv clamp leaks about four times the kit's IOPadIOVdd at ffhot, from 2080 um of L 0.45 um fingers where the kit pad has 757 um at L 0.6 um, and stays inside its 500 nA row. The lv clamp is the thin-oxide design the plan chose for area: 1020 um of sg13_lv_nmos at L 0.13 um in a 20 um cell, against the kit's thick-oxide IOPadVdd clamp between vdd and iovss. At ffhot it leaks 13 uA against the kit pad's 35 nA, inside its 15,000 nA row; the architecture names this trade, and the brief's study of clamp width against overshoot and leakage, not built yet, is to show it.
