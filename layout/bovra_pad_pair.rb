# encoding: utf-8
load File.join(File.dirname(__FILE__), "ring.rb")

NAME = "bovra_pad_pair"
WIDTH = 160.0

# PADS
# two pads on the kit's 80 um pitch, each with a pin of Metal2 to
# TopMetal2 on the y = 0 edge, where the bond pad joins at assembly; the
# pin is 40 um wide, inside the bond pad's 70 um, as every um of its stack
# adds to the pad's capacitance
# The two pads are drawn alike, the second 80 um to the right of the first.
PADS = [
  { dx: 0.0, net: "padp", input: "inp" },
  { dx: 80.0, net: "padn", input: "inn" },
]
PAD_X = 40.0                     # first pad's centre
PIN_HALF = 20.0
PIN_H = 3.0

# PAD DIODES
# Dp (dpantenna, pad to esd) and Dn (dantenna, iovss to pad) side by side
# over the pin, long sides along x, Dp on the side nearer the bus clamp. Each strip has 58.48 um of junction
# perimeter, the kit's 2 kV diode's 58.08 um, on 18.3 um2 of area where
# that diode has 35 um2: the perimeter is the sizing rule, and the area is
# pad capacitance.
# The pad reaches each strip on Metal1 from below, between the arms of a
# tie shaped as a U that opens towards the pin.
DIODE_W = 28.6
DIODE_L = 0.64
STRIP_Y = 4.0
TIE_GAP = 0.65                   # wide Metal1 space from the strip (M1.f)
TIE_W = 0.84
TIE_TOP = 3.04                   # the U's top bar, eight rows of contacts
ARM_DROP = 0.3                   # arms reach below the strip
NWELL_ENC = 0.31
M1_SPACE = 0.3                   # pad Metal1 to the tie
DP_X = 8.64                      # strip's left end, first pad
DN_X = 41.14

# SIGNAL COLUMN
# each pad's node runs up on Metal1 at the pad's right, clear of the esd
# Metal2, to its track stack, R_ESD and the input track stack; its tracks
# start there, so that no track runs past its stack
COLUMN = [74.0, 75.5]
COLUMN_CLEAR = 2.0               # esd Metal2 kept this far from a column
# The track stack reaches left of the column over R_ESD's first segment.
# The termination's current crosses it, and a stack as narrow as the
# column put about 9 ohm of cuts in series with each leg.
STACK_W = 6.0
STACK_H = 1.6
STACK_CLEAR = 1.5                # rail holes widened on Metal3 to Metal5, for pad capacitance

# D1, iovdd to esd, standing under the iovdd rail in a closed ntap ring;
# its anode rises through a gap between two esd strips
D1_Y = 68.0
D1_FRAME = 3.0                   # ring Metal1 grown outwards, under the strips

# R_ESD
# Two rppd segments in series. The first stands left of the column, below
# the track stack, with the pad's node on its lower head. The second stands
# over the column above the stack, with the input on its upper head. Their
# inner heads overlap in x and are joined on Metal1.
R_W = 10.0
R_L = 5.4
R_GAP = 2.7                      # track stack centre to the second body's lower end
R_SPACE = 0.6                    # first segment to the column
R_HEAD = 0.43                    # PCell poly past each end of the body
R_HEAD_GAP = 0.8                 # poly between the inner heads, so implants and blocks keep apart

# ESD PLATE
# Metal1 and Metal2 strips from the diodes up to the plate under the esd
# track, each under the 30 um at which the kit asks for slits (Slt.c) and
# joined by bands of Via1, then Metal2 to TopMetal1 between the iovss rail
# and the vdd and vss rails, stacked into the lower esd track
STRIP_GAP = 0.6                  # wide Metal2 space (M2.f)
D1_GAP = 2.56                    # D1's anode island and its space
STRIPS_Y0 = 9.1
COLLECTOR_H = 4.9
BAND_PITCH = 10.0                # Via1 bands between the Metal1 and Metal2 strips
BAND_H = 1.0
PLATE = [134.6, 139.4]
PLATE_TM1 = [135.64, 138.36]
PLATE_X = [7.5, COLUMN[0] + 80.0 - 2.0]

B = BovraRing
layout = B.new_layout
top = layout.create_cell(NAME)

def rect(*args) = BovraRing.rect(*args)
def region(*args) = BovraRing.region(*args)

# x of a first-pad box at the given pad
def span(pad, x0, x1)
  [x0 + pad[:dx], x1 + pad[:dx]]
end

# DIODE WITH ITS TIE
# Returns the strip's Metal1 region and the U's outer box. kind :dn draws a
# dantenna in a ptap U, :dp a dpantenna in an ntap U inside its NWell.
def diode(layout, top, kind, x, y)
  model = kind == :dn ? "dantenna" : "dpantenna"
  cell = BovraRing.device(layout, model, { "w" => "#{DIODE_W}u", "l" => "#{DIODE_L}u" })
  BovraRing.place(top, cell, x, y)
  x1 = x + DIODE_W
  y1 = y + DIODE_L
  # strip Metal1 grown past the PCell's (M1.c1)
  strip = region(x - 0.05, y - 0.05, x1 + 0.05, y1 + 0.05)

  outer_x0 = x - TIE_GAP - TIE_W
  outer_x1 = x1 + TIE_GAP + TIE_W
  bar_y0 = y1 + TIE_GAP
  bar_y1 = bar_y0 + TIE_TOP
  bottom = y - ARM_DROP
  tie = region(outer_x0, bar_y0, outer_x1, bar_y1) +
        region(outer_x0, bottom, x - TIE_GAP, bar_y1) +
        region(x1 + TIE_GAP, bottom, outer_x1, bar_y1)
  tie.merge
  active = BovraRing.layer(layout, "Activ")
  top.shapes(active).insert(tie)
  if kind == :dn
    top.shapes(BovraRing.layer(layout, "pSD")).insert(tie.sized(30))
  else
    nwell = region(outer_x0 - NWELL_ENC, [bottom, y].min - NWELL_ENC, outer_x1 + NWELL_ENC, bar_y1 + NWELL_ENC)
    top.shapes(BovraRing.layer(layout, "NWell")).insert(nwell)
  end
  # contacts along the bar and the arms
  BovraRing.cuts(layout, top, "Cont", outer_x0 + 0.07, bar_y0 + 0.07, outer_x1 - 0.07, bar_y1 - 0.07)
  [[outer_x0, x - TIE_GAP], [x1 + TIE_GAP, outer_x1]].each do |ax0, ax1|
    BovraRing.cuts(layout, top, "Cont", ax0 + 0.07, bottom + 0.07, ax1 - 0.07, bar_y0 - 0.3)
  end
  m1 = BovraRing.layer(layout, "Metal1")
  top.shapes(m1).insert(strip)
  top.shapes(m1).insert(tie)
  [strip, [outer_x0, bottom, outer_x1, bar_y1]]
end

# D1 standing: a dpantenna turned upright in a closed ntap ring, its strip
# from x - DIODE_L / 2 and y0 up. Returns the strip's and the ring's boxes.
def upright_diode(layout, top, x, y0)
  cell = BovraRing.device(layout, "dpantenna", { "w" => "#{DIODE_W}u", "l" => "#{DIODE_L}u" })
  sx0 = x - DIODE_L / 2
  sx1 = x + DIODE_L / 2
  y1 = y0 + DIODE_W
  BovraRing.place(top, cell, sx1, y0, 90)
  ox0 = sx0 - TIE_GAP - TIE_W
  ox1 = sx1 + TIE_GAP + TIE_W
  oy0 = y0 - TIE_GAP - TIE_W
  oy1 = y1 + TIE_GAP + TIE_W
  ring = region(ox0, oy0, ox1, oy1) - region(sx0 - TIE_GAP, y0 - TIE_GAP, sx1 + TIE_GAP, y1 + TIE_GAP)
  top.shapes(BovraRing.layer(layout, "Activ")).insert(ring)
  top.shapes(BovraRing.layer(layout, "NWell")).insert(region(ox0 - NWELL_ENC, oy0 - NWELL_ENC, ox1 + NWELL_ENC, oy1 + NWELL_ENC))
  [[ox0, sx0 - TIE_GAP], [sx1 + TIE_GAP, ox1]].each do |ax0, ax1|
    BovraRing.cuts(layout, top, "Cont", ax0 + 0.07, oy0 + 0.07, ax1 - 0.07, oy1 - 0.07)
  end
  [[oy0, y0 - TIE_GAP], [y1 + TIE_GAP, oy1]].each do |by0, by1|
    BovraRing.cuts(layout, top, "Cont", sx0 - 0.3, by0 + 0.07, sx1 + 0.3, by1 - 0.07)
  end
  [[sx0 - 0.05, y0 - 0.05, sx1 + 0.05, y1 + 0.05], [ox0, oy0, ox1, oy1]]
end

holes = []

# esd Metal2 strips, three a side of the first pad's column; D1 stands in
# the left side's first gap
clear = [COLUMN[0] - COLUMN_CLEAR, COLUMN[1] + COLUMN_CLEAR]
on_grid = ->(length) { (length / 0.005).floor * 0.005 }
left_w = on_grid.((clear[0] - PLATE_X[0] - D1_GAP - STRIP_GAP) / 3)
right_w = on_grid.((PLATE_X[1] - clear[1] - 2 * STRIP_GAP) / 3)
strips = []
x = PLATE_X[0]
[D1_GAP, STRIP_GAP, 0].each { |gap| strips << [x, x + left_w]; x += left_w + gap }
x = clear[1]
3.times { strips << [x, x + right_w]; x += right_w + STRIP_GAP }
d1_x = strips[0][1] + D1_GAP / 2
esd_m2 = RBA::Region.new
strips.each { |x0, x1| esd_m2 += region(x0, STRIPS_Y0, x1, PLATE[1]) }
# a band across each side's strips at their foot, so that a pad's Dp feeds
# all three
esd_m2 += region(PLATE_X[0], STRIPS_Y0, clear[0], STRIPS_Y0 + COLLECTOR_H)
esd_m2 += region(clear[1], STRIPS_Y0, PLATE_X[1], STRIPS_Y0 + COLLECTOR_H)
esd_m1 = esd_m2.dup
esd_m2 += region(PLATE_X[0], PLATE[0], PLATE_X[1], PLATE[1])
starts = {}

# TIES
# into the lower iovss rail: Metal2 over the U's bar, Via2 into Metal3
bar_y0 = STRIP_Y + DIODE_L + TIE_GAP
bar_y1 = bar_y0 + TIE_TOP
tie_to_iovss = lambda do |box|
  x0, x1 = box[0], box[2]
  rect(layout, top, "Metal2", x0, bar_y0, x1, 8.5)
  B.cuts(layout, top, "Via1", x0 + 0.05, bar_y0 + 0.05, x1 - 0.05, bar_y1 - 0.05)
  B.cuts(layout, top, "Via2", x0 + 0.05, 7.1, x1 - 0.05, 8.45)
  esd_m2 -= region(x0 - STRIP_GAP, 0, x1 + STRIP_GAP, 8.5 + STRIP_GAP)
end
# into the esd strips: a Metal1 sheet over the bar, Via1 up into Metal2
tie_to_esd = lambda do |box|
  x0, x1 = box[0], box[2]
  rect(layout, top, "Metal1", x0, bar_y0, x1, 12.0)
  B.cut_blocks(layout, top, "Via1", x0 + 0.05, bar_y0 + 0.05, x1 - 0.05, 12.0 - 0.05)
  esd_m2 += region(x0, bar_y0, x1, 12.0)
end

PADS.each do |pad|
  cx = PAD_X + pad[:dx]
  # PIN
  # Metal1 to TopMetal2 over the pin, with the pin shapes and labels
  px0 = cx - PIN_HALF
  px1 = cx + PIN_HALF
  B.via_stack(layout, top, px0, px1, PIN_H / 2, "Metal1", "TopMetal2", PIN_H, blocks: 5.0)
  %w(TopMetal1 TopMetal2).each { |m| rect(layout, top, m, px0, 0, px1, PIN_H) }
  %w(Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2).each do |m|
    B.pin(layout, top, pad[:net], m, region(px0, 0, px1, PIN_H), B.box(cx - 0.5, 0.5, cx + 0.5, 2.5).center)
  end

  # DIODES
  dn_x0, = span(pad, DN_X, DN_X + DIODE_W)
  dp_x0, = span(pad, DP_X, DP_X + DIODE_W)
  _, dn_box = diode(layout, top, :dn, dn_x0, STRIP_Y)
  _, dp_box = diode(layout, top, :dp, dp_x0, STRIP_Y)

  # pad Metal1: the pin's landing, grown up to the arms and into each strip
  col_x0, col_x1 = span(pad, *COLUMN)
  low = [dn_box, dp_box].map { |b| b[1] }.min - M1_SPACE
  pad_m1 = region([col_x0, px0].min, 0, [col_x1, px1].max, low)
  [dn_x0, dp_x0].each do |x|
    pad_m1 += region(x - TIE_GAP + M1_SPACE, 0, x + DIODE_W + TIE_GAP - M1_SPACE, STRIP_Y + DIODE_L + 0.05)
  end
  top.shapes(B.layer(layout, "Metal1")).insert(pad_m1.merged)

  tie_to_iovss.(dn_box)
  tie_to_esd.(dp_box)

  # SIGNAL COLUMN
  track_y = B::TRACKS.fetch(pad[:net])[0].sum / 2
  input_y = B::TRACKS.fetch(pad[:input])[0].sum / 2
  rect(layout, top, "Metal1", col_x0, 0, col_x1, track_y)
  stack_x0 = col_x1 - STACK_W
  holes << B.holes_for(B.via_stack(layout, top, stack_x0, col_x1, track_y, "Metal1", "TopMetal2", STACK_H),
                       extra: STACK_CLEAR)

  # R_ESD
  resistor = B.device(layout, "rppd", { "w" => "#{R_W}u", "l" => "#{R_L}u" })
  r_y0 = track_y + R_GAP
  r_x0, r_x1 = span(pad, COLUMN[1] - R_W, COLUMN[1])
  first_y0 = r_y0 - R_HEAD_GAP - 2 * R_HEAD - R_L
  first_x0, first_x1 = span(pad, COLUMN[0] - R_SPACE - R_W, COLUMN[0] - R_SPACE)
  B.place(top, resistor, first_x0, first_y0)
  B.place(top, resistor, r_x0, r_y0)
  rect(layout, top, "Metal1", first_x0 + 0.02, first_y0 - 0.43, col_x1, first_y0 - 0.13)
  rect(layout, top, "Metal1", first_x0 + 0.02, first_y0 + R_L + 0.13, first_x1 - 0.02, first_y0 + R_L + 0.43)
  rect(layout, top, "Metal1", r_x0 + 0.02, first_y0 + R_L + 0.13, first_x1 - 0.02, r_y0 - 0.13)
  rect(layout, top, "Metal1", r_x0 + 0.02, r_y0 - 0.43, r_x1 - 0.02, r_y0 - 0.13)
  rect(layout, top, "Metal1", col_x0, r_y0 + R_L + 0.13, col_x1, input_y + 0.4)
  holes << B.holes_for(B.via_stack(layout, top, col_x0, col_x1, input_y, "Metal1", "TopMetal2"))
  starts[pad[:net]] = stack_x0
  starts[pad[:input]] = col_x0
end

# D1
d1_strip, d1_ring = upright_diode(layout, top, d1_x, D1_Y)
# anode: Metal1 strip, an island of Metal2 in its gap, Via2 into the
# lower iovdd rail piece
sx0, sy0, sx1, sy1 = d1_strip
rect(layout, top, "Metal1", sx0, sy0, sx1, sy1)
rect(layout, top, "Metal2", sx0, sy0, sx1, sy1)
B.cuts(layout, top, "Via1", sx0 + 0.05, sy0 + 0.05, sx1 - 0.05, sy1 - 0.05)
B.cuts(layout, top, "Via2", sx0 + 0.05, sy0 + 0.05, sx1 - 0.05, 91.5 - 0.1)
# ring: Metal1 grown out into the esd Metal1 strips
ox0, oy0, ox1, oy1 = d1_ring
frame = region(ox0 - D1_FRAME, oy0, ox1 + D1_FRAME, oy1) - region(sx0 - 0.6, sy0 - 0.6, sx1 + 0.6, sy1 + 0.6)
esd_m1 -= region(sx0 - 0.6, sy0 - 0.6, sx1 + 0.6, sy1 + 0.6)
esd_m1 += frame
top.shapes(B.layer(layout, "Metal1")).insert(esd_m1.merged)
strips.each do |x0, x1|
  y = STRIPS_Y0 + BAND_PITCH / 2
  while y + BAND_H < PLATE[1]
    B.cut_blocks(layout, top, "Via1", x0 + 0.05, y, x1 - 0.05, y + BAND_H)
    y += BAND_PITCH
  end
end

top.shapes(B.layer(layout, "Metal2")).insert(esd_m2.merged)

# ESD PLATE
%w(Metal3 Metal4 Metal5).each { |m| rect(layout, top, m, PLATE_X[0], PLATE[0], PLATE_X[1], PLATE[1]) }
rect(layout, top, "TopMetal1", PLATE_X[0], PLATE_TM1[0], PLATE_X[1], PLATE_TM1[1])
%w(Via2 Via3 Via4).each { |cut| B.cut_blocks(layout, top, cut, PLATE_X[0] + 0.1, PLATE[0] + 0.1, PLATE_X[1] - 0.1, PLATE[1] - 0.1) }
B.cut_blocks(layout, top, "TopVia1", PLATE_X[0] + 0.42, PLATE_TM1[0] + 0.42, PLATE_X[1] - 0.42, PLATE_TM1[1] - 0.42)
B.cut_blocks(layout, top, "TopVia2", PLATE_X[0] + 0.5, PLATE_TM1[0] + 0.5, PLATE_X[1] - 0.5, PLATE_TM1[1] - 0.5)

# RAILS, TRACKS AND PORTS
B.draw(layout, top, WIDTH, B.merge_holes(*holes), starts: starts)
B.write(layout, top, $out || "build/gds/#{NAME}.gds")
