# encoding: utf-8
# The kit's bondpad PCell as assembly places it on a pad: 70 x 70 um,
# square, TopMetal2 alone (no stack), with its pin labelled PAD.
load File.join(File.dirname(__FILE__), "ring.rb")

B = BovraRing
layout = B.new_layout
top = layout.create_cell("bovra_bondpad_70")
pad = B.device(layout, "bondpad", { "shape" => "square", "diameter" => "70u", "stack" => "nil" })
B.place(top, pad, 0, 0)
top.shapes(B.layer(layout, "TopMetal2", B::TEXT_PURPOSE)).insert(RBA::Text.new("PAD", RBA::Trans.new(0, 0)))
B.write(layout, top, $out || "build/bondpad/bovra_bondpad_70.gds")
