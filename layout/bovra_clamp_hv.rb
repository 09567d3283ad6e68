# encoding: utf-8
# bovra_clamp_hv: the 3.3 V rail clamp, iovdd to iovss, from the clamp generator.
load File.join(File.dirname(__FILE__), "clamp.rb")

BovraClamp.build(
  name: "bovra_clamp_hv",
  width: 40.0,
  kind: "hv",
  rails: { drain: "iovdd", source: "iovss" },
  # 40 fingers of 52 um at L 0.45: 2080 um, standing from under the lower
  # iovss rail (sources) to under the lower iovdd rail (drains)
  core: { style: :columns, l: 0.45, fingers: 40, blocks: 1, finger_w: 52.0, y: 37.0,
          source_via: [35.0, 59.5], drain_via: [66.5, 91.0], gate: :top },
  # above the core, from the bottom up; the lines reach iovdd and iovss where they pass under them
  support: { y: 92.0, order: [:driver, :capacitor, :resistor] },
  lines: { drain: :rail, source: :rail },
  ties: [35.0, 175.0],
  # the ties join only the rail piece the clamp's sources use, so that the
  # cell does not join the iovss pieces on its own
  tie_rails: [[34.5, 60.0]],
  # 16 x 42 um of rppd at 0.5 um (about 350 kohm) on 2 rows of 10 x 12 x 2.5 um of thick gate (about 2.8 pF)
  detector: { segments: 16, segment_l: 42.0, cap_rows: 2, cap_fingers: 10, cap_finger_w: 12.0, cap_l: 2.5 },
  driver: { w: 16.0, l: 0.45, ng: 4 },
  keeper: { w: 1.0, l: 1.0 },
  out: $out,
)
