# encoding: utf-8
# bovra_clamp_lv: the 1.2 V rail clamp, vdd to vss, from the clamp generator.
load File.join(File.dirname(__FILE__), "clamp.rb")

BovraClamp.build(
  name: "bovra_clamp_lv",
  width: 20.0,
  kind: "lv",
  rails: { drain: "vdd", source: "vss" },
  # 120 fingers of 8.5 um at L 0.13: 1020 um, sized between the overshoot at
  # ss and the leakage at ffhot; under vss on Metal3 with vdd on Metal4, then
  # under vdd on Metal3 with vss on Metal4
  core: { style: :bands, finger_w: 8.5, l: 0.13, fingers: 30,
          bands: [{ y: 140.3, direct: :source }, { y: 162.3, direct: :drain }] },
  # below the bands, from the bottom up; the lines reach the rails by stacks
  support: { y: 2.39, order: [:resistor, :capacitor, :driver] },
  lines: { drain: :stack, source: :stack },
  ties: [2.0, 136.8],
  # 16 x 42 um of rppd at 0.5 um (about 350 kohm) on 5 rows of 4 x 12 x 2.5 um of thick gate (about 2.8 pF)
  detector: { segments: 16, segment_l: 42.0, cap_rows: 5, cap_fingers: 4, cap_finger_w: 12.0, cap_l: 2.5 },
  driver: { w: 8.0, l: 0.13, ng: 2 },
  keeper: { w: 1.0, l: 0.5 },
  out: $out,
)
