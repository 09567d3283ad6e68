# encoding: utf-8
load File.join(File.dirname(__FILE__), "ring.rb")

NAME = "bovra_secondary_clamp"
WIDTH = 10.0

# STRIP WIDTHS
UPPER_W = 8.1                    # XUPP, XUPN: dpantenna, inp and inn to iovdd
LOWER_W = 3.0                    # XLOP, XLON: dantenna, iovss to inp and inn
SERIES_W = 21.1                  # XS1 to XS4: dpantenna, two in series each way
STRIP_L = 0.64

# RULES
NWELL_ENC = 0.31                 # NW.c, also the PCell's own NWell
TIE_ENC = 0.24                   # NW.e
PTAP_SPACE = 0.24                # NW.f
NPLUS_SPACE = 0.31               # NW.d
WELL_SPACE = 1.8                 # NW.b1
TIE_W = 0.3
ARM_GAP = 0.3                    # strip end to its tie arm
BUMP_GAP = 0.3                   # strip to its tie in a bump of its well
BUMP_H = 1.2

# FLOOR PLAN
# Two columns of upright strips, inp on the left and inn on the right,
# mirrored about the middle. From the top each column holds an upper diode
# in an iovdd well, the series diode whose strip is the column's node, and
# the series diode whose well is. The lower diodes stand in the middle,
# directly on the input stacks, either side of one ptap bar. The node's
# Metal1 runs along its own strips, so the only other wiring is a jumper
# between the strips of a column and a stub to its stack.
# The kit's I/O cells reach 0.62 um into a neighbour with guard ring NWell
# at y 145.75 to 149.27 and 161 to 167.77, so beside those bands every well
# keeps 1.8 um clear of that reach.
COLUMN = 3.05                    # left strip centre; the right one is mirrored
MIDDLE = WIDTH / 2
BAND = [[145.75, 149.27], [161.0, 167.77]]
GUARD_REACH = 0.62
UPPER_WELL_Y = 169.9             # 1.8 um clear of the upper band
UPPER_TIE_GAP = 0.73             # wide, as the iovdd tie couples to the strip
LOWER_P_Y = 169.1 - LOWER_W      # XLOP, its top under the inp stack
LOWER_N_Y = 172.9                # XLON, over the inn stack
PTAP_Y = [LOWER_P_Y - 0.7, LOWER_N_Y + LOWER_W + 0.7]   # ptap bar, from its foot to its head

# RAIL STRAPS
IOVSS_STRAP = [0.4, 0.7]         # Metal2 down the left side to the iovss rail
IOVDD_STRAP = [9.2, 9.5]         # Metal2 down the right side to the iovdd rail
IOVSS_RAIL = [126.0, 134.0]
IOVDD_TOP = 119.0

# SIGNAL METAL
STACK = [4.6, 5.4]               # both input stacks, centred so their holes stay off the edges
HOLE_CLEAR = { "Metal3" => 2.5, "Metal4" => 2.5, "Metal5" => 2.5, "TopMetal1" => 1.9 }
ROUTE_W = 0.3

B = BovraRing
layout = B.new_layout
top = layout.create_cell(NAME)

def rect(*args) = BovraRing.rect(*args)

def mirror(x0, x1) = [WIDTH - x1, WIDTH - x0]

# Metal1 to Metal2 over a box
def via1(layout, top, x0, y0, x1, y1)
  rect(layout, top, "Metal1", x0, y0, x1, y1)
  rect(layout, top, "Metal2", x0, y0, x1, y1)
  BovraRing.cuts(layout, top, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
end

# UPRIGHT STRIP
# The PCell's strip with its centre at x and its foot at y0. Its Metal1 is
# carried 0.05 um past the end contacts (M1.c1). Returns the Metal1 box.
def strip(layout, top, model, x, y0, w)
  cell = BovraRing.device(layout, model, { "w" => "#{w}u", "l" => "#{STRIP_L}u" })
  BovraRing.place(top, cell, x + STRIP_L / 2, y0, 90)
  metal = cell.dbbox_per_layer(BovraRing.layer(layout, "Metal1"))
  box = [x + STRIP_L / 2 - metal.top, y0 + metal.left - 0.05, x + STRIP_L / 2 - metal.bottom, y0 + metal.right + 0.05]
  rect(layout, top, "Metal1", *box)
  box
end

# Tie diffusion with a contact column or row and Metal1 over it
def tie(layout, top, kind, x0, y0, x1, y1)
  rect(layout, top, "Activ", x0, y0, x1, y1)
  rect(layout, top, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03) if kind == :ptap
  BovraRing.cuts(layout, top, "Cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
  rect(layout, top, "Metal1", x0, y0, x1, y1)
end

# both columns alike, the right one mirrored about the middle
def column_rect(layout, top, layer, side, x0, y0, x1, y1)
  x0, x1 = mirror(x0, x1) if side == :right
  rect(layout, top, layer, x0, y0, x1, y1)
end

# PLACES
half = STRIP_L / 2
tie_arm = [COLUMN - half - 0.07, COLUMN + half + 0.07]         # Activ inside the PCell's well
well = [COLUMN - half - NWELL_ENC, COLUMN + half + NWELL_ENC]

upper_y0 = UPPER_WELL_Y + NWELL_ENC
upper_y1 = upper_y0 + UPPER_W
upper_arm_y = upper_y1 + ARM_GAP + 0.1
upper_bar = [COLUMN - half - UPPER_TIE_GAP - TIE_W, COLUMN - half - UPPER_TIE_GAP]

first_top = UPPER_WELL_Y - WELL_SPACE                          # XS1 and XS3 wells
first_y1 = first_top - NWELL_ENC
first_y0 = first_y1 - SERIES_W
first_bottom = first_y0 - NWELL_ENC
bump_tie = [COLUMN + half + BUMP_GAP, COLUMN + half + BUMP_GAP + TIE_W]
bump_well = [well[1] - 0.1, bump_tie[1] + TIE_ENC]
left_bump = [first_bottom, first_bottom + BUMP_H]
# the right bump sits higher, so that the two bumps keep NW.b1 apart
bump_rise = Math.sqrt(WELL_SPACE**2 - (WIDTH - 2 * bump_well[1])**2).ceil(1)
right_bump = [left_bump[1] + bump_rise, left_bump[1] + bump_rise + BUMP_H]

second_top = first_bottom - WELL_SPACE                         # XS4 and XS2 wells
second_arm_y = second_top - TIE_ENC - TIE_W
second_y1 = second_arm_y - ARM_GAP
second_y0 = second_y1 - SERIES_W
second_bottom = second_y0 - NWELL_ENC

# the floor plan holds for other strip widths only while these do
near_band = ->(y0, y1) { BAND.any? { |b0, b1| y0 < b1 + WELL_SPACE && y1 > b0 - WELL_SPACE } }
raise "the upper diodes' wells reach a guard ring band" if near_band.(UPPER_WELL_Y, upper_arm_y + TIE_W + TIE_ENC)
raise "the columns come within NW.b1 of the guard ring reach" if well[0] < GUARD_REACH + WELL_SPACE
raise "the upper diodes' wells pass the top" if upper_arm_y + TIE_W + TIE_ENC > 179.5
raise "XLOP reaches the inp stack's Metal2" if LOWER_P_Y + LOWER_W > 169.1 + 0.05
raise "XLOP is not under the inp stack" if LOWER_P_Y + LOWER_W < 169.1 - 0.2
raise "the lower wells reach the upper iovdd rail piece" if second_bottom < IOVDD_TOP + 1.0
raise "a bump comes within NW.b1 of the other column" if WIDTH - well[1] - bump_well[1] < WELL_SPACE

# UPPER DIODES
# Each strip in its own iovdd well, with an L of ntap on its outer side and
# over its head; a Metal2 link joins the two heads and runs down the right
# side into the upper iovdd rail piece.
upper_strips = {}
%i(left right).each do |side|
  x = side == :left ? COLUMN : WIDTH - COLUMN
  upper_strips[side] = strip(layout, top, "dpantenna", x, upper_y0, UPPER_W)
  bar = side == :left ? upper_bar : mirror(*upper_bar)
  arm = side == :left ? [upper_bar[0], tie_arm[1]] : mirror(upper_bar[0], tie_arm[1])
  tie(layout, top, :ntap, bar[0], upper_y0, bar[1], upper_arm_y - 0.2)
  rect(layout, top, "Activ", bar[0], upper_arm_y - 0.2, bar[1], upper_arm_y)
  rect(layout, top, "Metal1", bar[0], upper_arm_y - 0.2, bar[1], upper_arm_y)
  tie(layout, top, :ntap, arm[0], upper_arm_y, arm[1], upper_arm_y + TIE_W)
  column_rect(layout, top, "NWell", side, upper_bar[0] - TIE_ENC, UPPER_WELL_Y, well[1], upper_arm_y + TIE_W + TIE_ENC)
  via1(layout, top, bar[0], upper_arm_y, bar[1], upper_arm_y + TIE_W)
end
rect(layout, top, "Metal2", upper_bar[0], upper_arm_y, IOVDD_STRAP[1], upper_arm_y + TIE_W)
rect(layout, top, "Metal2", IOVDD_STRAP[0], IOVDD_TOP - 5.5, IOVDD_STRAP[1], upper_arm_y + TIE_W)
B.cuts(layout, top, "Via2", IOVDD_STRAP[0] + 0.05, IOVDD_TOP - 5.45, IOVDD_STRAP[1] - 0.05, IOVDD_TOP - 0.1)

# LOWER DIODES
# XLOP stands under the inp stack against the left column's well, and XLON
# over the inn stack against the right one, so that each faces its own
# node's strips. Each runs its Metal1 into its stack's Metal2. A ptap bar
# stands between them, with a foot under XLOP and a head over XLON; it is
# diffusion with contacts only at its ends and middle, so that no Metal1
# runs beside the strips.
lower_x = well[1] + NPLUS_SPACE + half
lower_p = strip(layout, top, "dantenna", lower_x, LOWER_P_Y, LOWER_W)
lower_n = strip(layout, top, "dantenna", WIDTH - lower_x, LOWER_N_Y, LOWER_W)
inp_y = B::TRACKS.fetch("inp")[0].sum / 2
inn_y = B::TRACKS.fetch("inn")[0].sum / 2
via1(layout, top, STACK[0], inp_y - 0.4, STACK[1], inp_y + 0.4)
via1(layout, top, STACK[0], inn_y - 0.4, STACK[1], inn_y + 0.4)
rect(layout, top, "Metal1", lower_p[0], lower_p[3] - 0.1, lower_p[2], inp_y + 0.4)
rect(layout, top, "Metal1", lower_p[0], inp_y - 0.4, STACK[1], inp_y + 0.4)
rect(layout, top, "Metal1", lower_n[0], inn_y - 0.4, lower_n[2], lower_n[1] + 0.1)
rect(layout, top, "Metal1", STACK[0], inn_y - 0.4, lower_n[2], inn_y + 0.4)

bar = [MIDDLE - TIE_W / 2, MIDDLE + TIE_W / 2]
fy0, fy1 = PTAP_Y
middle_y = (inp_y + inn_y) / 2
rect(layout, top, "Activ", bar[0], fy0, bar[1], fy1)
rect(layout, top, "pSD", bar[0] - 0.03, fy0, bar[1] + 0.03, fy1)
tie(layout, top, :ptap, lower_p[0] - 0.07, fy0, bar[1], fy0 + TIE_W)
tie(layout, top, :ptap, bar[0], fy1 - TIE_W, lower_n[2] + 0.07, fy1)
tie(layout, top, :ptap, bar[0], middle_y - 0.2, bar[1], middle_y + 0.2)
raise "the ptap bar is closer than pSD.d to a lower diode" if bar[0] - 0.03 - (lower_p[2] + 0.07) < 0.18
raise "XLOP is closer than pSD.d to the ptap foot" if lower_p[1] - fy0 - TIE_W < 0.35
raise "the ptap foot is closer than NW.f to the left column" if lower_p[0] - 0.07 - well[1] < PTAP_SPACE

# the foot into the upper iovss rail piece, down the left side
via1(layout, top, lower_p[0] - 0.07, fy0, lower_p[0] + 0.53, fy0 + TIE_W)
rect(layout, top, "Metal2", IOVSS_STRAP[0], fy0, lower_p[0] + 0.53, fy0 + TIE_W)
rect(layout, top, "Metal2", IOVSS_STRAP[0], IOVSS_RAIL[0] + 3.0, IOVSS_STRAP[1], fy0 + TIE_W)
B.cuts(layout, top, "Via2", IOVSS_STRAP[0] + 0.05, IOVSS_RAIL[0] + 3.05, IOVSS_STRAP[1] - 0.05, IOVSS_RAIL[1] - 0.1)

# SERIES DIODES
# XS1 (inp strip, s1 well) and XS4 (s2 strip, inp well) in the left column,
# XS3 (inn strip, s2 well) and XS2 (s1 strip, inn well) mirrored on the
# right. XS4 and XS2 are tied by an ntap arm over the strip's head. XS1
# and XS3 are tied on their inner side near the foot, in bumps of their
# wells at different heights, because the middle is too narrow for both.
first = {}
second = {}
%i(left right).each do |side|
  x = side == :left ? COLUMN : WIDTH - COLUMN
  bump = side == :left ? left_bump : right_bump
  first[side] = strip(layout, top, "dpantenna", x, first_y0, SERIES_W)
  second[side] = strip(layout, top, "dpantenna", x, second_y0, SERIES_W)
  column_rect(layout, top, "NWell", side, well[0], first_bottom, well[1], first_top)
  column_rect(layout, top, "NWell", side, bump_well[0], bump[0], bump_well[1], bump[1])
  column_rect(layout, top, "NWell", side, well[0], second_y0 - NWELL_ENC, well[1], second_top)
  tie_x = side == :left ? bump_tie : mirror(*bump_tie)
  tie(layout, top, :ntap, tie_x[0], bump[0] + TIE_ENC, tie_x[1], bump[1] - TIE_ENC)
  arm = side == :left ? tie_arm : mirror(*tie_arm)
  tie(layout, top, :ntap, arm[0], second_arm_y, arm[1], second_arm_y + TIE_W)
end

# INP AND INN
# A jumper joins the upper diode's foot, the stub from the stack and the
# head of the column's first strip, and another drops from that strip's
# foot to the arm over the second.
%i(left right).each do |side|
  strip_box = first[side]
  upper = upper_strips[side]
  stack_y = side == :left ? inp_y : inn_y
  rect(layout, top, "Metal1", strip_box[0], strip_box[3] - 0.1, strip_box[2], upper[1] + 0.1)
  rect(layout, top, "Metal1", strip_box[0], second_arm_y, strip_box[2], strip_box[1] + 0.1)
  if side == :left
    rect(layout, top, "Metal1", strip_box[0], stack_y - 0.2, lower_p[0] + 0.1, stack_y + 0.2)
  else
    rect(layout, top, "Metal1", lower_n[2] - 0.1, stack_y - 0.2, upper[2], stack_y + 0.2)
  end
end

# S1 AND S2
# Each runs from a bump down the middle to the side of the other column's
# second strip, below its arm. s2 crosses s1 on Metal2.
s1_x = [bump_tie[1] + 0.5, bump_tie[1] + 0.5 + ROUTE_W]
s2_x = mirror(*s1_x)
s1_y = second_y1 - 1.2
s2_y = second_y1 - 0.6
rect(layout, top, "Metal1", bump_tie[0], left_bump[0] + TIE_ENC, s1_x[1], left_bump[0] + TIE_ENC + ROUTE_W)
rect(layout, top, "Metal1", s1_x[0], s1_y, s1_x[1], left_bump[0] + TIE_ENC + ROUTE_W)
rect(layout, top, "Metal1", s1_x[0], s1_y, WIDTH - COLUMN, s1_y + ROUTE_W)

tie_r = mirror(*bump_tie)
rect(layout, top, "Metal1", s2_x[0], right_bump[0] + TIE_ENC, tie_r[1], right_bump[0] + TIE_ENC + ROUTE_W)
rect(layout, top, "Metal1", s2_x[0], s2_y + ROUTE_W + 0.4, s2_x[1], right_bump[0] + TIE_ENC + ROUTE_W)
via1(layout, top, s2_x[0], s2_y, s2_x[1], s2_y + ROUTE_W + 0.4)
rect(layout, top, "Metal2", COLUMN + 0.4, s2_y, s2_x[1], s2_y + ROUTE_W)
via1(layout, top, COLUMN + 0.4, s2_y, COLUMN + 0.4 + ROUTE_W, s2_y + ROUTE_W)
rect(layout, top, "Metal1", COLUMN, s2_y, COLUMN + 0.4 + ROUTE_W, s2_y + ROUTE_W)

# STACKS
# The rails keep wide holes round the landings from Metal3 to TopMetal1, as
# the stacks' sides and the rails over the landings below are most of the
# inputs' fixed capacitance. What is left of TopMetal1 over the inn stack is
# narrower than the layer's least width and is dropped, so the hole reaches
# as far again under the inp stack, to keep the two nodes alike.
holes = []
landings = [inp_y, inn_y].map { |y| B.via_stack(layout, top, *STACK, y, "Metal2", "TopMetal2") }
landings.each do |set|
  holes << B.holes_for(set)
  wide = Hash.new { |hash, key| hash[key] = RBA::Region.new }
  HOLE_CLEAR.each do |metal, space|
    grow = (space / B::DBU).round
    wide[metal].insert(set[metal].enlarged(grow, grow))
  end
  holes << wide
end
lower, upper = landings.map { |set| set["TopMetal1"].to_dtype(B::DBU) }
space = HOLE_CLEAR["TopMetal1"]
_, _, vss_spans = B::RAILS.find { |net, metals, _| net == "vss" && metals.include?("TopMetal1") }
band = vss_spans.map(&:last).max - upper.top - space
if band < B::MIN_WIDTH["TopMetal1"]
  holes << { "TopMetal1" => B.region(lower.left - space, lower.bottom - space - band, lower.right + space, lower.top) }
end

# RAILS, TRACKS AND PORTS
B.draw(layout, top, WIDTH, B.merge_holes(*holes))
B.write(layout, top, $out || "build/gds/#{NAME}.gds")
