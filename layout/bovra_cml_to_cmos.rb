# encoding: utf-8
load File.join(File.dirname(__FILE__), "ring.rb")

NAME = "bovra_cml_to_cmos"
WIDTH = 30.0
MIDDLE = WIDTH / 2

B = BovraRing
LAYOUT = B.new_layout
TOP = LAYOUT.create_cell(NAME)

def rect(layer, x0, y0, x1, y1)
  B.rect(LAYOUT, TOP, layer, x0, y0, x1, y1)
end

def via1(x0, y0, x1, y1)
  B.cuts(LAYOUT, TOP, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
end

# a Metal2 pad over Metal1 at (x, y) with Via1, and Via2 up into the rail
# above it
def to_rail(x, y)
  rect("Metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
  B.cuts(LAYOUT, TOP, "Via1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
  B.cuts(LAYOUT, TOP, "Via2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
end

# a Metal1 and Metal2 pad over a box with Via1 through it, and Via2 into the
# rail above from `floor` up
def pad_to_rail(x0, y0, x1, y1, floor = y0)
  rect("Metal1", x0, y0, x1, y1)
  rect("Metal2", x0, y0, x1, y1)
  via1(x0, y0, x1, y1)
  B.cuts(LAYOUT, TOP, "Via2", x0 + 0.05, [y0, floor].max + 0.05, x1 - 0.05, y1 - 0.05)
end

def mirror(x0, x1) = [WIDTH - x1, WIDTH - x0]

# PCELL TERMINALS
# Boxes of a placed PCell's shapes on one layer, in the top cell's um. The
# pmos PCell draws its strips and gates twice, so repeats are dropped.
def shapes_of(cell, layer, x, y)
  index = B.layer(LAYOUT, layer)
  cell.shapes(index).each.map { |shape| shape.bbox.to_dtype(B::DBU).moved(x, y) }
    .uniq { |box| [box.left, box.bottom, box.right, box.top] }.sort_by(&:left)
end

# npn13G2 Nx=1 at (x, y): collector bar on top, base bar below, emitter on
# Metal2 between them
def npn(x, y)
  B.place(TOP, B.device(LAYOUT, "npn13G2", { "Nx" => 1 }), x, y)
  {
    c: [x - 0.925, y + 1.01, x + 0.925, y + 1.25],
    b: [x - 0.975, y - 1.26, x + 0.975, y - 1.02],
    e: [x - 0.925, y - 0.785, x + 0.925, y + 0.77],
  }
end

# rppd or rhigh standing at (x, y0): its lower and upper heads (Metal1)
def resistor(kind, x, y0, w, l)
  cell = B.device(LAYOUT, kind, { "w" => "#{w}u", "l" => "#{l}u" })
  B.place(TOP, cell, x, y0)
  heads = shapes_of(cell, "Metal1", x, y0).sort_by(&:bottom)
  heads.map { |head| [head.left, head.bottom, head.right, head.top] }
end

# MOS with upright fingers from (x, y). The gates are joined by a poly bar
# on top with a Metal1 bar over its contacts, the sources (even strips) by
# a Metal1 bar below, the drains (odd strips) by a Metal2 bar across the
# middle. With `join`, every strip goes to the lower bar.
def mos(kind, x, y, w, l, ng, join: false)
  cell = B.device(LAYOUT, kind, { "w" => "#{w}u", "l" => "#{l}u", "ng" => "#{ng}" })
  B.place(TOP, cell, x, y)
  finger = w / ng
  strips = shapes_of(cell, "Metal1", x, y).select { |s| s.height > finger - 0.01 }
  gates = shapes_of(cell, "GatPoly", x, y)
  top = y + finger

  # GATE BAR
  g0 = gates.first.left
  g1 = gates.last.right
  grow = [(0.34 - (g1 - g0)) / 2, 0].max
  g0 -= grow
  g1 += grow
  rect("GatPoly", g0, top + 0.1, g1, top + 0.52)
  B.cuts(LAYOUT, TOP, "Cont", g0 + 0.07, top + 0.25, g1 - 0.07, top + 0.45)
  rect("Metal1", g0, top + 0.22, g1, top + 0.48)

  # SOURCE BAR
  lower = join ? strips : strips.each_with_index.select { |_, i| i.even? }.map(&:first)
  lower.each { |s| rect("Metal1", s.left, y - 0.56, s.right, y) }
  rect("Metal1", lower.first.left, y - 0.56, lower.last.right, y - 0.30)

  # DRAIN BAR
  drain = nil
  unless join
    middle = y + finger / 2
    drains = strips.each_with_index.select { |_, i| i.odd? }.map(&:first)
    drains.each do |s|
      cx = s.center.x
      rect("Metal1", cx - 0.145, middle - 0.145, cx + 0.145, middle + 0.145)
      B.cuts(LAYOUT, TOP, "Via1", cx - 0.095, middle - 0.095, cx + 0.095, middle + 0.095)
    end
    drain = [drains.first.center.x - 0.145, middle - 0.2, drains.last.center.x + 0.145, middle + 0.2]
    rect("Metal2", *drain)
  end

  {
    gate: [g0, top + 0.22, g1, top + 0.48],
    source: [lower.first.left, y - 0.56, lower.last.right, y - 0.30],
    drain: drain,
  }
end

# LANES
# Metal2 lanes up the cell, mirrored about the middle: path 1 (outp side,
# c1, e1, d1) on the left, path 2 on the right
G_LANE = [2.2, 2.6]
D1_LANE = [3.0, 3.4]
E1_LANE = [4.4, 4.8]            # below the pair; the outp lane above it
E2_LANE = mirror(*E1_LANE)
D2_LANE = mirror(*D1_LANE)
VSS_LANE = mirror(*G_LANE)
OUTP_STACK = [4.4, 5.1]
OUTN_STACK = mirror(*OUTP_STACK)
OUTP_Y = B::TRACKS.fetch("outp")[0].sum / 2
OUTN_Y = B::TRACKS.fetch("outn")[0].sum / 2

def lane(x, y0, y1)
  rect("Metal2", x[0], [y0, y1].min, x[1], [y0, y1].max)
end

# Metal1 from a box's edge out to a lane, with its Via1 on the lane
def to_lane(box, x)
  x0, y0, x1, y1 = box
  rect("Metal1", [x0, x[0]].min, y0, [x1, x[1]].max, y1)
  via1(x[0], y0, x[1], y1)
end

holes = []
def hole(holes, metal, x0, y0, x1, y1)
  space = B::RAIL_SPACE.fetch(metal)
  set = Hash.new { |hash, key| hash[key] = RBA::Region.new }
  set[metal].insert(B.box(x0 - space, y0 - space, x1 + space, y1 + space))
  holes << set
end

# PAIR AND FOLLOWERS
# each path in its own column: the pair transistor above its follower, the
# collector joined to the follower's base by a Metal1 strap on the inner
# side, where the load comes in from below
COLUMN = 7.0
PAIR_Y = 124.0
FOLLOWER_Y = 116.5
STRAP = [COLUMN + 1.3, COLUMN + 1.6]
FC_LANE = [COLUMN + 2.0, COLUMN + 3.0]
FC_STRAP = 0.75                 # Metal2 above the follower's collector bar

paths = [
  { x: COLUMN, side: 1, strap: STRAP, fc: FC_LANE, d: D1_LANE, e: E1_LANE, input: "outp" },
  { x: WIDTH - COLUMN, side: -1, strap: mirror(*STRAP), fc: mirror(*FC_LANE), d: D2_LANE, e: E2_LANE, input: "outn" },
]
paths.each do |path|
  x = path[:x]
  q = npn(x, PAIR_Y)
  f = npn(x, FOLLOWER_Y)
  path[:q] = q
  path[:f] = f
  s0, s1 = path[:strap]
  outer = path[:e]

  # collector to the follower's base and the load
  rect("Metal1", [q[:c][0], s0].min, q[:c][1], [q[:c][2], s1].max, q[:c][3])
  rect("Metal1", [f[:b][0], s0].min, f[:b][1], [f[:b][2], s1].max, f[:b][3])

  # follower collector over to the fc lane
  c = f[:c]
  fc = path[:fc]
  rect("Metal2", [c[0], fc[0]].min, c[1], [c[2], fc[1]].max, c[3] + FC_STRAP)
  B.cuts(LAYOUT, TOP, "Via1", c[0] + 0.05, c[1] + 0.025, c[2] - 0.05, c[3] - 0.025)

  # follower emitter out to the e lane
  e = f[:e]
  rect("Metal2", [e[0], outer[0]].min, e[1], [e[2], outer[1]].max, e[3])
  lane(outer, e[3], 62.8)

  # LOAD
  low, high = resistor("rppd", x - 1.0, 105.9, 2.0, 6.3)
  rect("Metal1", s0, high[1], s1, q[:c][3])
  rect("Metal1", [high[0], s0].min, high[1], [high[2], s1].max, high[3])
  pad_to_rail(low[0], low[1] - 1.0, low[2], low[3])

  # LEVEL SHIFT RESISTOR
  # e head on top, d head below
  rs_x = path[:side] > 0 ? x - 1.5 : x + 0.5
  low, high = resistor("rppd", rs_x, 95.0, 1.0, 5.2)
  to_lane(high, outer)
  to_lane(low, path[:d])
end

# FOLLOWER COLLECTOR RESISTOR
# RFC in the middle below the dividers: iovdd at the lower head, straight
# into the rail, and fc at the upper on a Metal2 bar out to the fc lanes,
# which rise beside the followers to their collector straps
low, high = resistor("rppd", MIDDLE - 2.0, 98.5, 4.0, 2.9)
pad_to_rail(low[0], low[1] - 1.0, low[2], low[3])
fc_bar = [FC_LANE[0], high[1], WIDTH - FC_LANE[0], high[3] + 0.6]
rect("Metal1", high[0], high[1], high[2], fc_bar[3])
via1(high[0], high[1], high[2], fc_bar[3])
rect("Metal2", *fc_bar)
paths.each { |path| lane(path[:fc], fc_bar[1], path[:f][:c][3] + FC_STRAP) }

holes << B.holes_for(B.via_stack(LAYOUT, TOP, *OUTP_STACK, OUTP_Y, "Metal2", "TopMetal2"))
holes << B.holes_for(B.via_stack(LAYOUT, TOP, *OUTN_STACK, OUTN_Y, "Metal2", "TopMetal2"))

# TAIL
# the pair's emitters joined across the middle, down to RT, whose upper
# head returns to iovss with the RGs' below
e_left = paths[0][:q][:e]
e_right = paths[1][:q][:e]
rect("Metal2", e_left[0], e_left[1], e_right[2], e_left[3])
low, high = resistor("rppd", MIDDLE - 0.5, 119.4, 1.0, 6.3)
rect("Metal2", MIDDLE - 0.4, low[1], MIDDLE + 0.4, e_left[3])
via1(MIDDLE - 0.4, low[1], MIDDLE + 0.4, low[3])
returns = [high]

# INPUT DIVIDERS
# RB and RG stand between the pair and RT, and CB lies over the follower
# in a hole of the iovdd rail. The input crosses above the emitter bar to
# the stack for CB's top plate, then drops to RB on Metal1 under the bar.
RB_X = 10.95
RB_Y = 114.3
RG_X = 12.95
RG_Y = 104.0
B_LANE = [12.25, 12.65]
M2_WIDE_SPACE = 0.24            # M2.e from the emitter bar, which is over 0.39 um wide
B_STACK_Y = 108.6
IN_STACK = [10.75, 11.45]
IN_STACK_Y = 125.45
CB_X = 6.2
CB_Y = 110.6
cb = B.device(LAYOUT, "cmim", { "w" => "8u", "l" => "8u" })

paths.each do |path|
  left = path[:side] > 0
  span = ->(x0, x1) { left ? [x0, x1] : mirror(x0, x1) }
  q = path[:q]
  b_lane = span.(*B_LANE)
  in_stack = span.(*IN_STACK)

  # base out to the b lane over the collector strap
  bx0, bx1 = span.(7.2, 7.9)
  rect("Metal1", bx0, q[:b][1] - 0.14, bx1, q[:b][3])
  via1(bx0, q[:b][1] - 0.14, bx1, q[:b][3])
  b_top = [q[:b][3], q[:e][1] - M2_WIDE_SPACE].min
  rect("Metal2", [bx0, b_lane[0]].min, q[:b][1] - 0.19, [bx1, b_lane[1]].max, b_top)
  lane(b_lane, RG_Y - 0.43, b_top)

  # RB: b at the lower head, the input at the upper
  rb_low, rb_high = resistor("rppd", left ? RB_X : WIDTH - RB_X - 1.0, RB_Y, 1.0, 7.5)
  to_lane(rb_low, b_lane)

  # RG: b at the lower head, iovss at the upper
  rg_x = left ? RG_X : WIDTH - RG_X - 0.5
  rg_low, rg_high = resistor("rppd", rg_x, RG_Y, 0.5, 21.1)
  to_lane(rg_low, b_lane)
  returns << rg_high

  # input lane down to its stack, then to RB on Metal1
  lane(path[:e], IN_STACK_Y - 0.4, (left ? OUTP_Y : OUTN_Y) + 0.4)
  rect("Metal2", [path[:e][0], in_stack[0]].min, IN_STACK_Y - 0.4, [path[:e][1], in_stack[1]].max, IN_STACK_Y)
  holes << B.holes_for(B.via_stack(LAYOUT, TOP, *in_stack, IN_STACK_Y, "Metal2", "TopMetal1"))
  rect("Metal1", in_stack[0], IN_STACK_Y - 0.4, in_stack[1], IN_STACK_Y + 0.4)
  via1(in_stack[0], IN_STACK_Y - 0.4, in_stack[1], IN_STACK_Y + 0.4)
  drop = [[in_stack[0], rb_high[0]].max, [in_stack[1], rb_high[2]].min]
  rect("Metal1", drop[0], rb_high[1], drop[1], IN_STACK_Y)

  # CB: the input on the top plate, b on the bottom plate
  cb_x = left ? CB_X : WIDTH - CB_X - 8.0
  B.place(TOP, cb, cb_x, CB_Y)
  hole(holes, "Metal5", cb_x - 0.6, CB_Y - 0.6, cb_x + 8.6, CB_Y + 8.6)
  hole(holes, "TopMetal1", cb_x + 0.22, CB_Y + 0.22, cb_x + 7.78, CB_Y + 7.78)
  middle = (in_stack[0] + in_stack[1]) / 2
  reach = [middle - 0.82, CB_Y + 7.0, middle + 0.82, IN_STACK_Y]
  rect("TopMetal1", *reach)
  hole(holes, "TopMetal1", *reach)
  b_stack = [b_lane[0] - 0.15, b_lane[1] + 0.15]
  holes << B.holes_for(B.via_stack(LAYOUT, TOP, *b_stack, B_STACK_Y, "Metal2", "Metal5"))
  tab = [b_stack[0], B_STACK_Y - 0.4, b_stack[1], CB_Y - 0.5]
  rect("Metal5", *tab)
  hole(holes, "Metal5", *tab)
end

# IOVSS RETURNS
# RT's and the RGs' upper heads, grown upward for more Via1 cuts, on one
# Metal2 bar. The bar is stacked onto the upper piece's Metal4 through a
# hole in its Metal3: the core tie puts that Metal3 on the substrate node,
# which the rc extraction drives from the lower piece, so a return into it
# would reach the port only through the substrate.
RETURN_BAR = [12.8, 17.2]
RETURN_Y = 128.5
returns.each do |x0, y0, x1, _|
  rect("Metal1", x0 - 0.17, y0, x1 + 0.17, RETURN_Y + 0.5)
  via1(x0 - 0.17, y0, x1 + 0.17, RETURN_Y + 0.5)
end
rect("Metal2", RETURN_BAR[0], returns.map { |head| head[1] }.min, RETURN_BAR[1], RETURN_Y + 1.0)
landings = B.via_stack(LAYOUT, TOP, RETURN_BAR[0] + 0.4, RETURN_BAR[1] - 0.4, RETURN_Y, "Metal2", "Metal4", 2.0)
holes << B.holes_for(landings.slice("Metal3"))

# SPEED-UP CAPACITORS
# CS1 above the gap between the iovss and iovdd rails, CS2 below it; each
# plate reaches a stack in the gap, whose Metal2 landing meets its lane
MIM_X = MIDDLE - 6.0
CS1_Y = 67.0
CS2_Y = 47.0
D_STACK_Y = 61.8
E_STACK_Y = 63.2
cap = B.device(LAYOUT, "cmim", { "w" => "12u", "l" => "12u" })
B.place(TOP, cap, MIM_X, CS1_Y)
B.place(TOP, cap, MIM_X, CS2_Y)

# CS1: d1 on the bottom plate at the left, e1 on the top plate
d_stack = [MIM_X - 0.6, MIM_X + 0.1]
e_stack = [MIM_X + 0.8, MIM_X + 1.5]
rect("Metal2", D1_LANE[0], D_STACK_Y - 0.4, d_stack[1], D_STACK_Y + 0.4)
rect("Metal2", E1_LANE[0], E_STACK_Y - 0.4, e_stack[1], E_STACK_Y + 0.4)
holes << B.holes_for(B.via_stack(LAYOUT, TOP, *d_stack, D_STACK_Y, "Metal2", "Metal5"))
holes << B.holes_for(B.via_stack(LAYOUT, TOP, *e_stack, E_STACK_Y, "Metal2", "TopMetal1"))
tab = [d_stack[0], D_STACK_Y - 0.4, d_stack[1], CS1_Y - 0.5]
rect("Metal5", *tab)
hole(holes, "Metal5", *tab)
plate = [MIM_X - 0.6, CS1_Y - 0.6, MIM_X + 12.6, CS1_Y + 12.6]
hole(holes, "Metal5", *plate)
reach = [MIM_X + 0.33, E_STACK_Y, MIM_X + 0.33 + 1.64, CS1_Y + 1.0]
rect("TopMetal1", *reach)
hole(holes, "TopMetal1", *reach)
hole(holes, "TopMetal1", MIM_X + 0.33, CS1_Y + 0.33, MIM_X + 11.67, CS1_Y + 11.67)

# CS2: the same turned over, at the right
d_stack = mirror(*d_stack)
e_stack = mirror(*e_stack)
rect("Metal2", d_stack[0], D_STACK_Y - 0.4, D2_LANE[1], D_STACK_Y + 0.4)
rect("Metal2", e_stack[0], E_STACK_Y - 0.4, E2_LANE[1], E_STACK_Y + 0.4)
holes << B.holes_for(B.via_stack(LAYOUT, TOP, *d_stack, D_STACK_Y, "Metal2", "Metal5"))
holes << B.holes_for(B.via_stack(LAYOUT, TOP, *e_stack, E_STACK_Y, "Metal2", "TopMetal1"))
tab = [d_stack[0], CS2_Y + 12.5, d_stack[1], D_STACK_Y + 0.4]
rect("Metal5", *tab)
hole(holes, "Metal5", *tab)
plate = [MIM_X - 0.6, CS2_Y - 0.6, MIM_X + 12.6, CS2_Y + 12.6]
hole(holes, "Metal5", *plate)
reach = [MIM_X + 11.67 - 1.64, CS2_Y + 11.0, MIM_X + 11.67, E_STACK_Y]
rect("TopMetal1", *reach)
hole(holes, "TopMetal1", *reach)
hole(holes, "TopMetal1", MIM_X + 0.33, CS2_Y + 0.33, MIM_X + 11.67, CS2_Y + 11.67)

# COMMON-MODE RESISTORS AND CAPACITOR
# RA1 and RA2 (rhigh) up the sides of the lower iovss rail pieces, from the
# g bar along the bottom to the d lanes; XCG between them, its gate out to
# the g lane and its source and drain out to the vss lane
RA_X = 4.0
RA_Y = 9.5
[[RA_X, D1_LANE], [WIDTH - RA_X - 0.5, D2_LANE]].each do |x, d|
  low, high = resistor("rhigh", x, RA_Y, 0.5, 37.0)
  to_lane(high, d)
  rect("Metal1", G_LANE[0], low[1], x + 0.48, low[3])
end
via1(G_LANE[0], RA_Y - 0.41, G_LANE[1], RA_Y - 0.15)
XCG_Y = 15.0
xcg = mos("nmos", MIDDLE - 8.34, XCG_Y, 16.0, 16.0, 1, join: true)
to_lane(xcg[:gate], G_LANE)
to_lane(xcg[:source], VSS_LANE)
lane(VSS_LANE, xcg[:source][1], 141.0)
B.cuts(LAYOUT, TOP, "Via2", VSS_LANE[0] + 0.05, 140.3, VSS_LANE[1] - 0.05, 140.95)

# SUBSTRATE TIES
# on iovss only: the NMOS bulks are iovss, as in bovra_clamp_lv
def tie(x0, y0, x1, pads)
  cell = B.device(LAYOUT, "ptap1", { "w" => "#{(x1 - x0).round(3)}u", "l" => "0.78u" })
  B.place(TOP, cell, x0, y0)
  pads.each { |x| to_rail(x, y0 + 0.39) }
end
tie(MIDDLE - 8.0, 12.0, MIDDLE + 8.0, [MIDDLE - 6.0, MIDDLE, MIDDLE + 6.0])

# SINKS
# MS1 and MS2 mirrored over their degeneration resistors; the gates joined
# on one Metal1 bar (kd). Six fingers of 4 um keep the sinks narrow enough
# for the degeneration resistors to stand between them.
SINK_Y = 138.7
core_tie_y = 134.6
cell = B.device(LAYOUT, "ptap1", { "w" => "16.0u", "l" => "0.78u" })
B.place(TOP, cell, MIDDLE - 8.0, core_tie_y)
[MIDDLE - 6.0, MIDDLE + 6.0].each do |x|
  rect("Metal2", x - 0.3, 133.0, x + 0.3, core_tie_y + 0.69)
  via1(x - 0.3, core_tie_y + 0.09, x + 0.3, core_tie_y + 0.69)
  B.cuts(LAYOUT, TOP, "Via2", x - 0.25, 133.05, x + 0.25, 133.8)
end

ms1 = mos("nmos", 6.0, SINK_Y, 24.0, 0.5, 6)
ms2 = mos("nmos", WIDTH - 6.0 - 5.58, SINK_Y, 24.0, 0.5, 6)
rect("Metal1", ms1[:gate][0], ms1[:gate][1], ms2[:gate][2], ms1[:gate][3])
kd_bar = [ms1[:gate][0], ms1[:gate][1], ms2[:gate][2], ms1[:gate][3]]

# drains out to the d lanes, under the input lanes on Metal1
[[ms1, D1_LANE, 5.3, 5.8], [ms2, D2_LANE, WIDTH - 5.8, WIDTH - 5.3]].each do |ms, d, x0, x1|
  y0, y1 = ms[:drain][1], ms[:drain][3]
  rect("Metal2", [ms[:drain][0], x0].min, y0, [ms[:drain][2], x1].max, y1)
  via1(x0, y0, x1, y1)
  to_lane([x0, y0, x1, y1], d)
end

# degeneration resistors, the lower head level with the source bar, vss
# out at the upper; the upper head stands below the vss rail, so Via2
# starts at the rail's edge
[[ms1, 12.5], [ms2, WIDTH - 12.5 - 2.0]].each do |ms, x|
  source = ms[:source]
  low, high = resistor("rppd", x, source[1] + 0.43, 2.0, 0.6)
  rect("Metal1", [source[0], low[0]].min, source[1], [source[2], low[2]].max, source[3])
  pad_to_rail(high[0], high[1], high[2], 141.8, 140.0)
end

# FEED-FORWARD RESISTORS
# RF1 and RF2 (rhigh) stand under the g and d lanes, each upper head level
# with the kd bar. They keep off the npn pSD, which must not touch their own
# pSD and nSD (Rhi.b). Each e lane runs up from its follower's emitter and
# crosses under the d lane on Metal1 to the lower head.
RF_X = 2.5
RF_Y = 118.77
TURN = [118.22, 118.62]
[[RF_X, E1_LANE, kd_bar[0]], [WIDTH - RF_X - 0.5, E2_LANE, kd_bar[2]]].each do |x, e, kd_end|
  low, high = resistor("rhigh", x, RF_Y, 0.5, 24.0)

  # e at the lower head
  lane(e, FOLLOWER_Y, TURN[1])
  via1(e[0], TURN[0], e[1], TURN[1])
  rect("Metal1", [low[0], e[0]].min, [low[1], TURN[0]].min, [low[2], e[1]].max, [low[3], TURN[1]].max)

  # kd at the upper
  rect("Metal1", [high[0], kd_end].min, [high[1], kd_bar[1]].min, [high[2], kd_end].max, [high[3], kd_bar[3]].max)
end

# MIRROR, REPLICA AND OUTPUT NMOS
ROW_Y = 145.5
mrn = mos("nmos", 6.0, ROW_Y, 0.6, 0.13, 1)
mon = mos("nmos", 10.5, ROW_Y, 6.0, 0.13, 2)
md = mos("nmos", 13.5, ROW_Y, 1.5, 0.5, 1)
mbn = mos("nmos", WIDTH - 6.0 - 1.32, ROW_Y, 6.0, 0.13, 2, join: true)

to_lane(mrn[:gate], G_LANE)
to_lane(mon[:gate], D1_LANE)
to_lane(mbn[:gate], D2_LANE)

# vss from the source bars, MON's on a wider pad for its share of the
# output's current
[mrn, mon].each do |m|
  rect("Metal1", m[:source][0] - 0.9, m[:source][1], m[:source][2], m[:source][3])
end
to_rail(mrn[:source][0] - 0.6, (mrn[:source][1] + mrn[:source][3]) / 2)
x0 = mon[:source][0] - 0.9
pad_to_rail(x0 - 0.5, mon[:source][1] - 1.4, x0 + 1.1, mon[:source][3])
rect("Metal1", mbn[:source][0], mbn[:source][1], mbn[:source][2] + 0.9, mbn[:source][3])
to_rail(mbn[:source][2] + 0.6, (mbn[:source][1] + mbn[:source][3]) / 2)

# MD: gate and drain to the kd bar, source to RDD's lower head
RDD_X = 16.5
low, high = resistor("rppd", RDD_X, ROW_Y, 2.0, 9.6)
rect("Metal1", md[:source][0], md[:source][1], low[2], md[:source][3])
rect("Metal1", low[0], md[:source][1], low[2], low[3])
to_rail((high[0] + high[2]) / 2, 155.9)
rect("Metal1", high[0], high[1], high[2], 156.2)
gate_x = (md[:gate][0] + md[:gate][2]) / 2
rect("Metal2", gate_x - 0.15, md[:drain][1], md[:drain][2], md[:drain][3])
rect("Metal2", gate_x - 0.15, md[:drain][1], gate_x + 0.15, md[:gate][3])
via1(gate_x - 0.15, md[:gate][1], gate_x + 0.15, md[:gate][3])
rect("Metal2", md[:drain][0], kd_bar[1], md[:drain][2], md[:drain][3])
via1(md[:drain][0], kd_bar[1], md[:drain][2], kd_bar[3])

# PMOS
# one well with its tie below the devices
PMOS_Y = 166.0
NTAP_Y = 163.5
mrp = mos("pmos", 6.0, PMOS_Y, 0.6, 0.13, 1)
mc = mos("pmos", 7.6, PMOS_Y, 4.0, 0.5, 2)
mop = mos("pmos", 10.5, PMOS_Y, 16.0, 0.13, 4)
mbp = mos("pmos", WIDTH - 6.0 - 2.34, PMOS_Y, 16.0, 0.13, 4, join: true)
ntap = B.device(LAYOUT, "ntap1", { "w" => "17.0u", "l" => "1u" })
B.place(TOP, ntap, 6.0, NTAP_Y)
rect("NWell", 5.5, NTAP_Y - 0.5, WIDTH - 5.5, PMOS_Y + 4.0 + 0.6)
[9.5, 14.0, 18.0].each { |x| to_rail(x, NTAP_Y + 0.5) }

to_lane(mrp[:gate], G_LANE)
to_lane(mop[:gate], D1_LANE)
to_lane(mbp[:gate], D2_LANE)

# vdd from the source bars
[mrp, mc, mop].each do |m|
  rect("Metal1", m[:source][0], m[:source][1], m[:source][2] + 0.2, m[:source][3])
end
to_rail(mc[:source][2], (mc[:source][1] + mc[:source][3]) / 2)
to_rail(mop[:source][2], (mop[:source][1] + mop[:source][3]) / 2)
rect("Metal1", mrp[:source][0], mrp[:source][1], mc[:source][0], mrp[:source][3])
rect("Metal1", mbp[:source][0] - 0.6, mbp[:source][1], mbp[:source][2], mbp[:source][3])
to_rail(mbp[:source][0] - 0.3, (mbp[:source][1] + mbp[:source][3]) / 2)

# MC and MOP also down to the well tie's strip and its rail pads
[mc, mop].each do |m|
  rect("Metal1", m[:source][0], NTAP_Y + 0.5, m[:source][2] + 0.2, m[:source][1])
end

# h: MRN and MRP drains to MC's gate
H_LANE = [mrp[:drain][2] - 0.3, mrp[:drain][2]]
rect("Metal2", H_LANE[0], mrn[:drain][1], H_LANE[1], mc[:gate][3])
rect("Metal2", H_LANE[0], mc[:gate][1], mc[:gate][0] + 0.4, mc[:gate][3])
via1(mc[:gate][0], mc[:gate][1], mc[:gate][0] + 0.4, mc[:gate][3])

# kd: MC's drain down to the kd bar
KD_LANE = [8.3, 8.6]
rect("Metal2", KD_LANE[0], kd_bar[1], KD_LANE[1], mc[:drain][3])
rect("Metal2", KD_LANE[0], mc[:drain][1], mc[:drain][2], mc[:drain][3])
via1(KD_LANE[0], kd_bar[1], KD_LANE[1], kd_bar[3])

# OUTPUT PIN
# out on Metal2 from MON's drain through MOP's to the core edge
OUT_LANE = [11.0, 11.4]
out = [OUT_LANE[0], mon[:drain][1], OUT_LANE[1], B::DEPTH]
rect("Metal2", *out)
rect("Metal2", mon[:drain][0], mon[:drain][1], [mon[:drain][2], OUT_LANE[1]].max, mon[:drain][3])
rect("Metal2", [mop[:drain][0], OUT_LANE[0]].min, mop[:drain][1], mop[:drain][2], mop[:drain][3])
B.pin(LAYOUT, TOP, "out", "Metal2", RBA::Region.new(B.box(*out)),
      B.box(OUT_LANE[0], B::DEPTH - 1.0, OUT_LANE[1], B::DEPTH).center)

# G AND D LANES
lane(G_LANE, RA_Y - 0.41, mrp[:gate][3])
lane(D1_LANE, RA_Y + 37.15, mop[:gate][3])
lane(D2_LANE, RA_Y + 37.15, mbp[:gate][3])

# RAILS, TRACKS AND PORTS
# outp and outn end at their stacks, bias at the left edge's stub
ends = { "outp" => OUTP_STACK[1] + 0.65, "outn" => OUTN_STACK[1] + 0.65, "bias" => 5.0 }
B.draw(LAYOUT, TOP, WIDTH, B.merge_holes(*holes), ends: ends)
B.write(LAYOUT, TOP, $out || "build/gds/#{NAME}.gds")
