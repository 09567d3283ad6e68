# encoding: utf-8
# bovra_clamp_bus: the ESD bus clamp, esd to iovss, from the clamp generator.
load File.join(File.dirname(__FILE__), "clamp.rb")

BovraClamp.build(
  name: "bovra_clamp_bus",
  width: 60.0,
  kind: "hv",
  rails: { drain: "esd", source: "iovss" },
  # two blocks of 30 fingers of 37 um at L 0.45: 2220 um, standing under
  # the upper iovss rail (sources) with the drains running up into a plate
  # that is stacked into the esd track
  core: { style: :columns, l: 0.45, fingers: 30, blocks: 2, finger_w: 37.0, y: 96.0,
          source_via: [126.5, 133.5], drain_plate: true, gate: :bottom },
  # below the core, from the bottom up; the source line reaches iovss where
  # it passes under it, the drain line runs up into the plate
  support: { y: 2.39, order: [:resistor, :capacitor, :driver] },
  lines: { drain: :plate, source: :rail },
  ties: [2.0, 133.0],
  # the ties join only the rail piece the clamp's sources use, so that the
  # cell does not join the iovss pieces on its own
  tie_rails: [[126.0, 134.0]],
  # 16 x 42 um of rppd at 0.5 um (about 350 kohm) on 2 rows of 10 x 12 x 2.5 um of thick gate (about 2.8 pF)
  detector: { segments: 16, segment_l: 42.0, cap_rows: 2, cap_fingers: 10, cap_finger_w: 12.0, cap_l: 2.5 },
  driver: { w: 16.0, l: 0.45, ng: 4 },
  keeper: { w: 1.0, l: 1.0 },
  out: $out,
)
