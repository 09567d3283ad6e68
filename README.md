# Bovra

Bovra is a protected differential input slice for an optical-link receiver on IHP SG13G2. It is a library of pad-ring cells that abut the kit's sg13g2_io: rail clamps, an ESD bus clamp, a pad pair with its diodes and R_ESD, a 100 ohm termination, a secondary clamp, an HBT CML buffer with its bias, a CML-to-CMOS converter, a filler and a corner. The protection follows the ESD bus scheme and the low-leakage power-rail clamp of "ESD protection design for mixed-voltage I/O interfaces with consideration of gate leakage" (sections II.A and IV).

The library is drawn for least area. So far four cells are built, bovra_termination, bovra_clamp_lv, bovra_clamp_hv and bovra_clamp_bus, and everything not built yet is listed in signoff/pending.

## Set-up

Two commands, from the repository's root, with `PDK_ROOT` naming the folder that holds ihp-sg13g2:

```
make        # builds the library into build/: GDS, LEF, edge arrays
make test   # unit tests, rail traces, signoff run signoff/bovra.toml and signoff/ring.toml
```

The project needs the installed `signoff` command, which is its sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that stand in signoff/pending, and `make test` accepts it; SIGNOFF FAIL fails `make test`. It also needs KLayout, ngspice, OpenROAD, python3 with the packages in requirements.txt, and the kit's ihp-sg13g2 under `PDK_ROOT`. `.ci/run` installs the system and Python packages and runs both commands.

## Layout of the repository

| folder | holds |
|---|---|
| layout/ | KLayout Ruby macros: ring.rb (rails, tracks, via stacks), clamp.rb (the rail clamp generator), one macro a cell, edge_array.rb |
| schematic/ | hand-written SPICE netlists, one a cell |
| benches/ | ngspice benches that signoff runs, and clamp_esd.py, which runs the clamps' ESD ramp with ammeters on the devices; benches/review holds the second review's stand-in decks (`make review`) |
| bovra/ | Python drivers: the LEF writer and OpenROAD reading check (lef.py), the rail trace (railtrace.py), small ngspice decks at the specification's corners (spice.py), the kit supply pads' leakage (kitleak.py, `make compare`) |
| lef/ | committed LEF abstracts, compared with the rebuilt ones by signoff |
| liberty/, verilog/ | Liberty and Verilog views of the CML cells, once they exist |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest unit tests and hand checks; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | ring geometry, datasheet, leakage beside the kit's supply pads, design review, CI budget |

signoff/bovra.limits.toml, signoff/ring.limits.toml and the locked rows of signoff/pending are copies of the specification's lock and are never edited here.
