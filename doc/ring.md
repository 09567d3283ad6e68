# Ring geometry

Every Bovra cell is 180 um deep, a whole number of 10 um wide, and carries the kit's four ring rails straight through, so that any sg13g2_io cell can abut either side. layout/ring.rb draws the rails, the cell's own TopMetal2 tracks, the port labels and the prBoundary, and every cell macro loads it.

## Rails

The rails reproduce the edge profile of the kit's sg13g2_io LEF (sg13g2_Filler200) over the whole cell width. Each rail piece is labelled and carries a pin shape (x/2) over its full extent.

| net | layers | y (um) |
|---|---|---|
| iovss | Metal3, Metal4, Metal5, TopMetal1 | 7.0 to 32.5, 34.5 to 60.0, 126.0 to 134.0 |
| iovss | TopMetal2 | 8.5 to 31.0, 36.0 to 58.5, 127.5 to 132.5 |
| iovdd | Metal3, Metal4, Metal5, TopMetal1 | 66.0 to 91.5, 93.5 to 119.0 |
| iovdd | TopMetal2 | 67.5 to 90.0, 95.0 to 117.5 |
| vdd | Metal4 | 140.0 to 155.8 |
| vdd | Metal5, TopMetal1 | 140.0 to 158.0 |
| vdd | Metal3 | 160.0 to 178.0 |
| vss | Metal3 | 140.0 to 158.0 |
| vss | Metal4 | 162.2 to 178.0 |
| vss | Metal5, TopMetal1 | 160.0 to 178.0 |

As in the kit's fillers, the layers of one rail are not joined by vias inside a cell. The kit's supply pads join them. LVS therefore takes the pieces of iovss, iovdd, vdd, vss and esd as joined by the level above (signoff's `joined`), and `make rails` traces each rail piece from one end of every edge array to the other on metal and vias, failing on a break and on two rails that touch.

The first and last 2 um of a cell hold nothing but the rail metal and the tracks. Nothing on the front-end layers comes within 2 um of the cell edge, which keeps clear of the kit's wells and implants that reach up to 0.5 um across the boundary.

## Own tracks

| track | y (um) | width (um) |
|---|---|---|
| esd | 134.5 to 139.5 and 141.5 to 146.5 | 2 x 5.0 |
| vcm | 148.5 to 150.5 | 2.0 |
| bias | 152.5 to 154.5 | 2.0 |
| padp, outp | 156.5 to 158.5 | 2.0 |
| padn, outn | 160.5 to 162.5 | 2.0 |
| shield (iovss) | 164.5 to 166.5 | 2.0 |
| inp | 168.5 to 170.5 | 2.0 |
| inn | 172.5 to 174.5 | 2.0 |

The tracks are 2 um wide with 2 um spaces, exactly TM2.a and TM2.b. The two esd tracks are 5.0 um wide each, so TM2.bR (lines wider than 5.0 um) does not apply to them or to the 5.0 um iovss rail below.

The track table (slice order, y spans, nets, the first and last user of each signal track, and the tracks of cells outside the slice) is kept in layout/tracks.json, which ring.rb and bovra/railtrace.py both read. `BovraRing.tracks_of` gives the tracks of a cell from the slice order. esd runs through every slice cell, a signal track runs only between its first and last user, and the shield exists wherever the input pair meets the pad or output pair (bovra_pad_pair, bovra_termination, bovra_cml_buffer). Only a track's first and last user start or end it at their own stacks. A cell between them carries it from edge to edge, as bovra_cml_buffer does with the bias track on its way to the converter.

The shield is tied to iovss in bovra_termination (for the piece over the pad pair and the termination) and in bovra_cml_buffer (for its own piece), since a floating shield would only couple the two signal groups.

## Slice array

bovra_slice abuts every built cell in slice order (bovra_clamp_bus, bovra_pad_pair, bovra_termination, bovra_secondary_clamp, bovra_cml_bias, bovra_cml_buffer, bovra_cml_to_cmos). layout/slice_array.rb builds it with a netlist that joins the cells' schematics by port name, never taken from the layout, and signoff/bovra.toml signs it off (DRC and LVS, and pad_path and slice_termination on its rc netlist), so each track is one net there and a track that stops at a cell edge fails LVS. Before the buffer carried the bias track from its left edge, LVS of this array in signoff reported "port bias lacks 1 npn13g2 base" with an unmatched layout net at the buffer's tail.

`make rails` traces every own track across the slice array as well as the rails. Each cell on a track's run is probed on TopMetal2 0.5 um inside both edges, except the first user's left edge and the last user's right edge. A run whose first or last user is not in the array must reach that end of the array. All probes of a track must be one net, no track may share a net with a track or rail of another net, and every piece of the shield must join an iovss rail. A cell that is not a slice cell stops the trace, so the trace must learn the filler and the bias mirror when they join the array.

## Reaching a track

A track reaches a device through a via stack down to Metal2. Its landings cut holes in the rails on Metal3 to TopMetal1, with 0.6 um of clearance on Metal2 to Metal5 and 1.64 um on TopMetal1, and slivers under the layer's least width are removed with the hole. The build stops when a hole splits a rail piece or reaches into the 2 um edge. Stacks that carry signal current run along their track with many cuts, because Via1 to Via4 are about 9 ohm a cut in the kit's extraction.

## Track table confirmation

The track table is kept as the plan gives it; no track was moved. DRC passed on both edge arrays of bovra_termination (bovra_edge_termination_r0 and _my, the cell between two sg13g2_Filler200, at R0 and mirrored) in `signoff run signoff/ring.toml` on 2026-12-20. Those arrays hold the esd, vcm, padp, padn, shield, inp and inn tracks, so the outp and outn positions (the same y as padp and padn) are covered too. The bias track is confirmed by DRC of the edge arrays of bovra_cml_bias and bovra_cml_buffer and of the slice array.
