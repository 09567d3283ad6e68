# encoding: utf-8
load File.join(File.dirname(__FILE__), "ring.rb")

NAME = "bovra_cml_bias"
WIDTH = 20.0

B = BovraRing
layout = B.new_layout
top = layout.create_cell(NAME)

def rect(*args) = BovraRing.rect(*args)

# RESISTOR COLUMNS
# rppd segments standing side by side from x0 at pitch, their bodies from
# y0 up; one implant and one block over the group. Returns each segment's
# lower and upper head (Metal1 boxes).
def segments(layout, top, x0, y0, w, l, count, pitch)
  cell = BovraRing.device(layout, "rppd", { "w" => "#{w}u", "l" => "#{l}u" })
  xs = (0...count).map { |i| x0 + i * pitch }
  xs.each { |x| BovraRing.place(top, cell, x, y0) }
  x1 = xs.last + w
  rect(layout, top, "pSD", x0 - 0.18, y0 - 0.61, x1 + 0.18, y0 + l + 0.61)
  rect(layout, top, "EXTBlock", x0 - 0.2, y0 - 0.61, x1 + 0.2, y0 + l + 0.61)
  rect(layout, top, "SalBlock", x0 - 0.2, y0, x1 + 0.2, y0 + l)
  xs.map { |x| [[x + 0.02, y0 - 0.43, x + w - 0.02, y0 - 0.13], [x + 0.02, y0 + l + 0.13, x + w - 0.02, y0 + l + 0.43]] }
end

def metal1(layout, top, box)
  rect(layout, top, "Metal1", *box)
end

# a Via1 column or row inside a Metal1 box, with its Metal2 landing
def up_to_metal2(layout, top, box)
  x0, y0, x1, y1 = box
  rect(layout, top, "Metal2", x0, y0, x1, y1)
  BovraRing.cuts(layout, top, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
end

# COMMON MODE DIVIDER
# seventeen rppd segments (w 1, l 4.5) in a meander under the lower iovdd
# rail piece: nine in the lower row left to right, eight in the upper row
# right to left above positions 8 to 1; the first three from iovdd to vcm,
# fourteen on to iovss
DIV_W = 1.0
DIV_L = 4.5
DIV_PITCH = 1.6
DIV_X0 = 2.9
DIV_Y0 = 70.0
DIV_ROW_PITCH = 7.0

lower = segments(layout, top, DIV_X0, DIV_Y0, DIV_W, DIV_L, 9, DIV_PITCH)
upper = segments(layout, top, DIV_X0 + DIV_PITCH, DIV_Y0 + DIV_ROW_PITCH, DIV_W, DIV_L, 8, DIV_PITCH)
# in chain order, each segment's (entry, exit) heads
chain = lower.each_with_index.map { |(low, high), i| i.even? ? [low, high] : [high, low] }
chain += upper.reverse.each_with_index.map { |(low, high), i| i.even? ? [low, high] : [high, low] }
links = (0...chain.size - 1).map do |i|
  a = chain[i][1]
  b = chain[i + 1][0]
  box = [[a[0], b[0]].min, [a[1], b[1]].min, [a[2], b[2]].max, [a[3], b[3]].max]
  metal1(layout, top, box)
  box
end
div_top = chain.first[0]           # iovdd end
div_bottom = chain.last[1]         # iovss end
vcm_tap = links[2]                 # between the third and the fourth segment

# iovdd end: up into the lower iovdd rail piece
x0, y0, x1, y1 = div_top
rect(layout, top, "Metal2", x0, y0 - 0.3, x1, y1 + 0.3)
B.cuts(layout, top, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
B.cuts(layout, top, "Via2", x0 + 0.05, y0 - 0.25, x1 - 0.05, y1 + 0.25)
# iovss end: a Metal2 strap down into the middle iovss rail piece
x0, y0, x1, y1 = div_bottom
up_to_metal2(layout, top, [x0, y0, x1, y1])
rect(layout, top, "Metal2", x0 + 0.1, 58.0, x1 - 0.1, y1)
B.cuts(layout, top, "Via2", x0 + 0.15, 58.1, x1 - 0.15, 59.9)

# REFERENCE
# QR, a diode-connected npn13G2, under the upper iovdd rail piece; RR from
# iovdd into its collector and base, RER from its emitter to the upper
# iovss rail piece
QR = [13.0, 110.0]
RR_X = 15.0
RR_Y = 95.0
RR_L = 10.1
RER_X = 10.0
RER_Y = 115.0
RER_L = 8.2
R_W = 0.5

qr = B.device(layout, "npn13G2", { "Nx" => 1 })
B.place(top, qr, *QR)
qx, qy = QR
# collector bar to base bar around the emitter, on the right
side = [qx + 1.3, qy - 1.26, qx + 1.6, qy + 1.46]
rect(layout, top, "Metal1", qx + 0.9, qy + 1.02, side[2], qy + 1.46)
rect(layout, top, "Metal1", qx + 0.9, qy - 1.26, side[2], qy - 1.02)
rr_heads = segments(layout, top, RR_X, RR_Y, R_W, RR_L, 1, 1.0)[0]
rer_heads = segments(layout, top, RER_X, RER_Y, R_W, RER_L, 1, 1.0)[0]
# the side path runs down to RR's upper head
rect(layout, top, "Metal1", side[0], rr_heads[1][1], side[2], side[3])
rect(layout, top, "Metal1", side[0], rr_heads[1][1], rr_heads[1][2], rr_heads[1][3])
# RR's lower head up into the upper iovdd rail piece
x0, y0, x1, y1 = rr_heads[0]
rect(layout, top, "Metal2", x0, y0 - 0.3, x1, y1 + 0.3)
B.cuts(layout, top, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
B.cuts(layout, top, "Via2", x0 + 0.05, y0 - 0.25, x1 - 0.05, y1 + 0.25)
# emitter (Metal2 in the PCell) to RER's lower head
x0, y0, x1, y1 = rer_heads[0]
rect(layout, top, "Metal2", x0, qy - 0.785, qx, qy + 0.77)
rect(layout, top, "Metal2", x0, qy - 0.785, x1, y1)
B.cuts(layout, top, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
# RER's upper head into the upper iovss rail piece, with the substrate tie
x0, y0, x1, y1 = rer_heads[1]
TIE = [9.0, 124.3, 12.6, 125.08]
tap = B.device(layout, "ptap1", { "w" => "#{TIE[2] - TIE[0]}u", "l" => "#{TIE[3] - TIE[1]}u" })
B.place(top, tap, TIE[0], TIE[1])
rect(layout, top, "Metal2", x0, y0, x1, 127.6)
B.cuts(layout, top, "Via1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
B.cuts(layout, top, "Via1", TIE[0] + 0.3, TIE[1] + 0.19, TIE[2] - 0.3, TIE[3] - 0.19)
rect(layout, top, "Metal2", TIE[0] + 0.2, TIE[1], TIE[2] - 0.2, 127.6)
B.cuts(layout, top, "Via2", TIE[0] + 0.25, 126.1, TIE[2] - 0.25, 127.5)

# TRACK STACKS
# bias from QR's side path, vcm from the divider's tap
holes = []
BIAS_STACK = [13.0, 15.0]
VCM_STACK = [5.3, 7.3]
bias_y = B::TRACKS.fetch("bias")[0].sum / 2
vcm_y = B::TRACKS.fetch("vcm")[0].sum / 2
B.cuts(layout, top, "Via1", side[0] + 0.05, qy + 1.07, side[2] - 0.05, qy + 1.41)
rect(layout, top, "Metal2", side[0], qy + 1.02, BIAS_STACK[1], qy + 1.46)
rect(layout, top, "Metal2", BIAS_STACK[0] + 0.6, qy + 1.02, BIAS_STACK[1] - 0.6, bias_y)
holes << B.holes_for(B.via_stack(layout, top, *BIAS_STACK, bias_y, "Metal2", "TopMetal2"))
x0, y0, x1, y1 = vcm_tap
up_to_metal2(layout, top, [x0, y0, x1, y1])
rect(layout, top, "Metal2", VCM_STACK[0] + 0.6, y0, VCM_STACK[1] - 0.6, vcm_y)
holes << B.holes_for(B.via_stack(layout, top, *VCM_STACK, vcm_y, "Metal2", "TopMetal2"))

# RAILS, TRACKS AND PORTS
B.draw(layout, top, WIDTH, B.merge_holes(*holes), starts: { "bias" => BIAS_STACK[0] })
B.write(layout, top, $out || "build/gds/#{NAME}.gds")
