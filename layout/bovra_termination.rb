# encoding: utf-8
load File.join(File.dirname(__FILE__), "ring.rb")

NAME = "bovra_termination"
WIDTH = 20.0
MIDDLE = WIDTH / 2

# LEG RESISTORS
# Each leg is a chain of short rppd segments at the least length. At 0.5 um
# the head resistance balances the body's spread over corners, and the
# total area sets the mismatch of the two legs. The width sizes the legs
# for the whole path from the slice's pads, where the pad pair's wiring adds
# about 14 ohm a leg.
SEGMENTS = 4
SEGMENT_W = 23.4
SEGMENT_L = 0.5
SEGMENT_PITCH = 2.0
LEG_Y = 146.0

# DECOUPLING ROWS
ROWS = 10
ROW_Y = 8.0
FINGERS = 4
FINGER_W = 10.0
GATE_L = 3.0
TAP_H = 0.78
TAP_GAP = 1.0
GATE_BAR = 0.7                   # poly bar over the finger ends
TAP_X0 = 2.2
TAP_X1 = WIDTH - 2.2

# STRAPS AND STACKS
PAD_PLATE_X0 = 2.2
PAD_PLATE_TOP = 164.6            # under the shield line
PAD_STRIP_X1 = 4.2               # left of the shield stack
PAD_STACK = [3.7, 8.6]
VCM_STACK = [MIDDLE - 0.4, MIDDLE + 0.4]
SHIELD_STACK = [4.6, 5.4]
SHIELD_LINE = [8.93, 9.23]
IOVSS_STRAPS = [[2.3, 2.9], [WIDTH - 2.9, WIDTH - 2.3]]
VCM_BUS = [MIDDLE - 0.4, MIDDLE + 0.4]

B = BovraRing
layout = B.new_layout
top = layout.create_cell(NAME)

def rect(*args) = BovraRing.rect(*args)

def mirrored(layout, cell, name, x0, y0, x1, y1)
  rect(layout, cell, name, x0, y0, x1, y1)
  rect(layout, cell, name, WIDTH - x1, y0, WIDTH - x0, y1)
end

def via1_column(layout, cell, x0, x1, y0, y1)
  BovraRing.cuts(layout, cell, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
end

# LEGS
# padp leg at R90 on the left, padn leg its mirror; the centre-tap heads of
# the two legs face each other across the middle
leg_x = MIDDLE - 0.61 - (SEGMENTS - 1) * SEGMENT_PITCH
segment = B.device(layout, "rppd", { "w" => "#{SEGMENT_W}u", "l" => "#{SEGMENT_L}u" })
SEGMENTS.times do |index|
  x = leg_x + index * SEGMENT_PITCH
  B.place(top, segment, x, LEG_Y, 90, false)
  B.place(top, segment, WIDTH - x, LEG_Y, 90, true)
end

# one implant and one block over both legs, so the segments leave no slivers
%w(pSD EXTBlock).each do |name|
  rect(layout, top, name, leg_x - 1.11, LEG_Y - 0.2, WIDTH - leg_x + 1.11, LEG_Y + SEGMENT_W + 0.2)
end

# series links between heads; an R90 segment at origin x has its outer head
# at x - 0.93 .. x - 0.63 and its inner head at x + 0.13 .. x + 0.43
head_y0 = LEG_Y + 0.02
head_y1 = LEG_Y + SEGMENT_W - 0.02
(SEGMENTS - 1).times do |index|
  x = leg_x + index * SEGMENT_PITCH
  mirrored(layout, top, "Metal1", x + 0.13, head_y0, x + SEGMENT_PITCH - 0.63, head_y1)
end

pad_head = [leg_x - 0.93, leg_x - 0.63]
last_segment = leg_x + (SEGMENTS - 1) * SEGMENT_PITCH
tap_head = [last_segment + 0.13, last_segment + 0.43]
# Above the shield line a Metal2 strip left of the shield stack reaches the
# outer head; a head further right, under the line, has cuts only below it
pad_strip = pad_head[1] + 0.2 <= PAD_STRIP_X1
pad_top = pad_strip ? head_y1 : [head_y1, PAD_PLATE_TOP].min
[[pad_head, pad_top], [tap_head, head_y1]].each do |(x0, x1), top_y|
  via1_column(layout, top, x0, x1, head_y0, top_y)
  via1_column(layout, top, WIDTH - x1, WIDTH - x0, head_y0, top_y)
end

# TRACK STACKS
# Pad stacks run along their tracks with many cuts, since every cut is in
# series with the termination; vcm and the shield carry no signal current.
centre_of = ->(track) { BovraRing::TRACKS[track][0].sum / 2 }
stacks = [
  [PAD_STACK[0], PAD_STACK[1], centre_of.("padp"), 1.2],
  [WIDTH - PAD_STACK[1], WIDTH - PAD_STACK[0], centre_of.("padn"), 1.2],
  [VCM_STACK[0], VCM_STACK[1], centre_of.("vcm"), 0.8],
  [SHIELD_STACK[0], SHIELD_STACK[1], centre_of.("shield"), 0.8],
]
holes = stacks.map do |x0, x1, y, height|
  B.holes_for(B.via_stack(layout, top, x0, x1, y, "Metal2", "TopMetal2", height))
end

# Metal2 plates: each pad's a sheet from its leg's outer head to the end of
# its stack, so that neither the head's position nor the stack's along the
# leg sets the leg's wiring, and above the shield line only a strip over
# the outer head; the centre tap's over both inner heads
plate_y0 = LEG_Y
plate_y1 = LEG_Y + SEGMENT_W
mirrored(layout, top, "Metal2", PAD_PLATE_X0, plate_y0, PAD_STACK[1], [plate_y1, PAD_PLATE_TOP].min)
mirrored(layout, top, "Metal2", PAD_PLATE_X0, plate_y0, PAD_STRIP_X1, plate_y1) if pad_strip && plate_y1 > PAD_PLATE_TOP
rect(layout, top, "Metal2", tap_head[0] - 0.03, plate_y0, WIDTH - tap_head[0] + 0.03, plate_y1)

# shield down to the iovss rail, between the padp stack and the centre tap
shield_y = centre_of.("shield")
rect(layout, top, "Metal2", SHIELD_STACK[0], shield_y - 0.4, SHIELD_LINE[1], shield_y + 0.4)
rect(layout, top, "Metal2", SHIELD_LINE[0], 126.5, SHIELD_LINE[1], shield_y + 0.4)
B.cuts(layout, top, "Via2", SHIELD_LINE[0] + 0.05, 127.0, SHIELD_LINE[1] - 0.05, 133.5)

# DECOUPLING ROWS
# sg13_hv_nmos with drain, source and bulk on iovss, gate on vcm; each row
# sits between substrate ties, which the drains reach on Metal1
tap = B.device(layout, "ptap1", { "w" => "#{TAP_X1 - TAP_X0}u", "l" => "#{TAP_H}u" })
cap = B.device(layout, "nmosHV", { "w" => "#{FINGERS * FINGER_W}u", "l" => "#{GATE_L}u", "ng" => "#{FINGERS}" })
active_w = RBA::Region.new(cap.begin_shapes_rec(B.layer(layout, "Activ"))).bbox.width * layout.dbu
cap_x = MIDDLE - active_w / 2
finger_pitch = 0.38 + GATE_L
row_pitch = TAP_H + TAP_GAP + FINGER_W + GATE_BAR + TAP_GAP

tap_rows = []
ROWS.times do |row|
  y = ROW_Y + row * row_pitch
  tap_rows << y
  B.place(top, tap, TAP_X0, y)
  a0 = y + TAP_H + TAP_GAP
  a1 = a0 + FINGER_W
  B.place(top, cap, cap_x, a0)

  # drains and sources down to the tie below
  (FINGERS + 1).times do |index|
    x = cap_x + 0.07 + index * finger_pitch
    rect(layout, top, "Metal1", x, y + 0.4, x + 0.16, a0)
  end

  # gate bar over the finger ends
  first_gate = cap_x + 0.34
  last_gate = first_gate + (FINGERS - 1) * finger_pitch + GATE_L
  rect(layout, top, "GatPoly", first_gate, a1 + 0.1, last_gate, a1 + GATE_BAR)
  FINGERS.times do |index|
    gx = first_gate + index * finger_pitch
    B.cuts(layout, top, "Cont", gx + 0.3, a1 + 0.32, gx + GATE_L - 0.3, a1 + 0.48)
  end
  rect(layout, top, "Metal1", first_gate, a1 + 0.2, last_gate, a1 + 0.6)
  rect(layout, top, "ThickGateOx", cap_x - 0.27, a0 - 0.52, cap_x + active_w + 0.27, a1 + 1.04)
  via1_column(layout, top, VCM_BUS[0], VCM_BUS[1], a1 + 0.2, a1 + 0.6)
end
last_tap = ROW_Y + ROWS * row_pitch
tap_rows << last_tap
B.place(top, tap, TAP_X0, last_tap)

# ties strapped to the iovss rail pieces on Metal2
tap_rows.each do |ty|
  IOVSS_STRAPS.each do |x0, x1|
    via1_column(layout, top, [x0, TAP_X0 + 0.19].max, [x1, TAP_X1 - 0.19].min, ty + 0.09, ty + 0.69)
  end
end
IOVSS_STRAPS.each do |x0, x1|
  rect(layout, top, "Metal2", x0, ROW_Y, x1, last_tap + TAP_H)
end
B::RAILS.select { |net, metals, _| net == "iovss" && metals.include?("Metal3") }.each do |_, _, spans|
  spans.each do |y0, y1|
    IOVSS_STRAPS.each { |x0, x1| B.cuts(layout, top, "Via2", x0 + 0.05, [y0, ROW_Y].max + 0.3, x1 - 0.05, y1 - 0.3) }
  end
end

# vcm bus from the centre-tap plate to the lowest gate bar
rect(layout, top, "Metal2", VCM_BUS[0], ROW_Y + TAP_H + TAP_GAP + FINGER_W, VCM_BUS[1], plate_y0 + 1.0)

# RAILS, TRACKS AND PORTS
B.draw(layout, top, WIDTH, B.merge_holes(*holes))
B.write(layout, top, $out || "build/gds/#{NAME}.gds")
