# encoding: utf-8
load File.join(File.dirname(__FILE__), "ring.rb")

NAME = "bovra_cml_buffer"
WIDTH = 20.0

B = BovraRing
layout = B.new_layout
top = layout.create_cell(NAME)

def rect(*args) = BovraRing.rect(*args)

# PCELL TERMINALS
# npn13G2 at origin (x, y) with nx emitters: collector bar (Metal1) on top,
# base bar (Metal1) below, the emitters joined on Metal2 between them
def npn(layout, top, x, y, nx)
  BovraRing.place(top, BovraRing.device(layout, "npn13G2", { "Nx" => nx }), x, y)
  reach = 1.85 * (nx - 1)
  {
    c: [x - 0.925, y + 1.02, x + 2.775 + reach - 1.85, y + 1.46],
    b: [x - 0.975, y - 1.26, x + 2.825 + reach - 1.85, y - 1.02],
    e: [x - 0.925, y - 0.785, x + 2.775 + reach - 1.85, y + 0.77],
  }
end

# rppd standing at (x, y0): its lower and upper heads (Metal1)
def rppd(layout, top, x, y0, w, l)
  BovraRing.place(top, BovraRing.device(layout, "rppd", { "w" => "#{w}u", "l" => "#{l}u" }), x, y0)
  [[x + 0.02, y0 - 0.43, x + w - 0.02, y0 - 0.13], [x + 0.02, y0 + l + 0.13, x + w - 0.02, y0 + l + 0.43]]
end

def via1(layout, top, x0, y0, x1, y1)
  BovraRing.cuts(layout, top, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
end

# LANES
# Metal2 lanes from the devices up to each track's stack, which stands on
# its lane; the lanes pass the other stacks on their own x
LANES = {
  "inp" => [4.65, 5.35], "outn" => [5.95, 6.65], "outp" => [12.65, 13.35],
  "inn" => [13.85, 14.55], "bias" => [14.95, 15.65],
}
TAIL = [9.75, 10.25]

# DEVICES
# the pair under the upper iovss rail piece, Q1 below Q2; the tail pair and
# its emitter resistor under the lower iovdd rail piece; the loads between
PAIR_X = 9.075
Q1_Y = 124.0
Q2_Y = 131.5
Q3_X = 7.225
Q3B_Y = 74.5
Q3A_Y = 82.5
RE = [8.0, 61.5, 4.0, 8.2]          # x, y0, w, l
RL_Y = 115.5
RL = [[7.5, "outn"], [10.5, "outp"]] # x of each load and its net
RL_W = 2.0
RL_L = 0.96

q1 = npn(layout, top, PAIR_X, Q1_Y, 2)
q2 = npn(layout, top, PAIR_X, Q2_Y, 2)
q3a = npn(layout, top, Q3_X, Q3A_Y, 4)
q3b = npn(layout, top, Q3_X, Q3B_Y, 4)

# LOADS
# lower heads up into the upper iovdd rail piece, upper heads across to
# the output lanes
RL.each do |x, net|
  low, high = rppd(layout, top, x, RL_Y, RL_W, RL_L)
  rect(layout, top, "Metal2", low[0] + 0.1, low[1] - 0.3, low[2] - 0.1, low[3])
  via1(layout, top, low[0] + 0.1, low[1], low[2] - 0.1, low[3])
  B.cuts(layout, top, "Via2", low[0] + 0.15, low[1] - 0.25, low[2] - 0.15, low[3] - 0.05)
  lane = LANES.fetch(net)
  rect(layout, top, "Metal2", [lane[0], high[0] + 0.1].min, high[1], [lane[1], high[2] - 0.1].max, high[3] + 0.1)
  via1(layout, top, high[0] + 0.1, high[1], high[2] - 0.1, high[3])
end

# OUTPUTS
# each collector bar to its lane on Metal2
[[q1, "outn"], [q2, "outp"]].each do |q, net|
  lane = LANES.fetch(net)
  x0, y0, x1, y1 = q[:c]
  if lane[1] < x0
    rect(layout, top, "Metal2", lane[0], y0 - 0.02, x0 + 0.6, y1 + 0.02)
    via1(layout, top, x0, y0 - 0.02, x0 + 0.6, y1 + 0.02)
  else
    rect(layout, top, "Metal2", x1 - 0.6, y0 - 0.02, lane[1], y1 + 0.02)
    via1(layout, top, x1 - 0.6, y0 - 0.02, x1, y1 + 0.02)
  end
end

# INPUTS
# each base bar grown on Metal1 out to its lane
[[q1, "inp"], [q2, "inn"]].each do |q, net|
  lane = LANES.fetch(net)
  x0, y0, x1, y1 = q[:b]
  if lane[1] < x0
    rect(layout, top, "Metal1", lane[0], y0 - 0.14, x0 + 0.1, y1)
  else
    rect(layout, top, "Metal1", x1 - 0.1, y0 - 0.14, lane[1], y1)
  end
  via1(layout, top, lane[0], y0 - 0.14, lane[1], y1)
end

# TAIL
# the pair's emitters on Metal2, joined down the tail lane to Q3A's
# collector bar; Q3B's collector bar joined to Q3A's on Metal1 at the left
rect(layout, top, "Metal2", TAIL[0], q3a[:c][1], TAIL[1], q2[:e][3])
via1(layout, top, TAIL[0], q3a[:c][1], TAIL[1], q3a[:c][3])
C_SIDE = [5.6, 6.0]
[q3a, q3b].each { |q| rect(layout, top, "Metal1", C_SIDE[0], q[:c][1], q[:c][0] + 0.1, q[:c][3]) }
rect(layout, top, "Metal1", C_SIDE[0], q3b[:c][1], C_SIDE[1], q3a[:c][3])

# TAIL BIAS
# the base bars grown on Metal1 out to the bias lane
lane = LANES.fetch("bias")
[q3a, q3b].each do |q|
  x0, y0, x1, y1 = q[:b]
  rect(layout, top, "Metal1", x1 - 0.1, y0 - 0.14, lane[1], y1)
  via1(layout, top, lane[0], y0 - 0.14, lane[1], y1)
end

# EMITTER RESISTOR
# the tail pair's emitters down a Metal2 column to RE's upper head; RE's
# lower head down into the middle iovss rail piece, with the substrate tie
x, y0, w, l = RE
low, high = rppd(layout, top, x, y0, w, l)
E_COLUMN = [8.5, 11.5]
rect(layout, top, "Metal2", E_COLUMN[0], high[1], E_COLUMN[1], q3a[:e][3])
via1(layout, top, E_COLUMN[0], high[1], E_COLUMN[1], high[3])
TIE = [3.0, 56.5, 17.0, 57.28]
tap = B.device(layout, "ptap1", { "w" => "#{TIE[2] - TIE[0]}u", "l" => "#{TIE[3] - TIE[1]}u" })
B.place(top, tap, TIE[0], TIE[1])
rect(layout, top, "Metal2", TIE[0] + 0.2, TIE[1], TIE[2] - 0.2, 59.9)
via1(layout, top, TIE[0] + 0.25, TIE[1] + 0.14, TIE[2] - 0.25, TIE[3] - 0.14)
rect(layout, top, "Metal2", low[0], 59.0, low[2], low[3])
via1(layout, top, low[0], low[1], low[2], low[3])
B.cuts(layout, top, "Via2", TIE[0] + 0.25, 58.0, TIE[2] - 0.25, 59.85)

# STACKS
# each lane up to its stack; the output tracks start at theirs, while the
# bias track runs on from edge to edge to the converter
holes = []
starts = {}
LANES.each do |net, (x0, x1)|
  y = B::TRACKS.fetch(net)[0].sum / 2
  from = { "inp" => q1[:b][1] - 0.14, "inn" => q2[:b][1] - 0.14, "outn" => RL_Y + RL_L + 0.13,
           "outp" => RL_Y + RL_L + 0.13, "bias" => q3b[:b][1] - 0.14 }.fetch(net)
  rect(layout, top, "Metal2", x0, from, x1, y + 0.4)
  holes << B.holes_for(B.via_stack(layout, top, x0, x1, y, "Metal2", "TopMetal2"))
end
starts["outp"] = LANES["outp"][0] - 0.65
starts["outn"] = LANES["outn"][0] - 0.65

# SHIELD TIE
# The shield track between the input and output tracks is tied into the
# upper iovss rail piece; no other cell on its piece of the shield does so.
# The column runs right of the bias lane and steps left to its stack, whose
# TopMetal1 hole must stay clear of the inp and outn holes and of the edge.
SHIELD_COLUMN = [16.3, 16.8]
SHIELD_STACK = [15.0, 15.7]
shield_y = B::TRACKS.fetch("shield")[0].sum / 2
rect(layout, top, "Metal2", SHIELD_COLUMN[0], 132.6, SHIELD_COLUMN[1], shield_y + 0.4)
rect(layout, top, "Metal2", SHIELD_STACK[0], shield_y - 0.4, SHIELD_COLUMN[1], shield_y + 0.4)
B.cuts(layout, top, "Via2", SHIELD_COLUMN[0] + 0.05, 132.9, SHIELD_COLUMN[1] - 0.05, 133.85)
holes << B.holes_for(B.via_stack(layout, top, *SHIELD_STACK, shield_y, "Metal2", "TopMetal2"))

# RAILS, TRACKS AND PORTS
B.draw(layout, top, WIDTH, B.merge_holes(*holes), starts: starts)
B.write(layout, top, $out || "build/gds/#{NAME}.gds")
