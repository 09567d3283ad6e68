# encoding: utf-8
# Rail clamp generator: an RC detector, a driver, a keeper and a multi-finger
# NMOS clamp between two rails, after Fig. 11 of the ESD paper on mixed-voltage
# I/O in its MOS form. The layout is in three parts:
#   - clamp bands under the two clamped rails, fingers along x in two columns
#     with one gate bar between them; each source and drain row rises on its
#     own via stack, straight into the rail above it or through an island in
#     that rail to the rail on the next metal;
#   - below them, the detector resistor (rppd) and capacitor (thick-oxide
#     NMOS gate), the driver and the keeper, wired on vertical Metal2 lines;
#   - substrate ties along both edges, on iovss only.
load File.join(File.dirname(__FILE__), "ring.rb")

module BovraClamp
  B = BovraRing

  DEVICES = {
    "lv" => { "nmos" => "nmos", "pmos" => "pmos" },
    "hv" => { "nmos" => "nmosHV", "pmos" => "pmosHV" },
  }

  # CLAMP BANDS
  PITCH_OVER_L = 0.38              # contacted finger pitch of the kit's MOS PCells, less L
  STRIP_H = 0.25                   # Metal1 and Metal2 over each source or drain
  COLUMN_X = [1.05, 18.95]         # outer Activ edges of the two columns
  GATE_BAR = [9.7, 10.3]           # poly bar between the columns
  STRAP = [9.75, 10.25]            # Metal1 over the gate bar, the trig net
  ISLAND_X = [2.6, 17.4]           # Metal3 islands, clear of the 2 um edges
  ISLAND_SPACE = 0.24              # Mn.e, as the rail strips between islands are narrow

  # SUBSTRATE TIES
  # The kit's I/O cells run guard rings up to their sides, whose NWell and
  # pSD reach up to 0.5 um into a neighbour, so no tie comes nearer the sides
  # than 0.8 um. Ties stand along both sides of the lower part and across
  # the cell below each band; Metal1 spines along the sides join them.
  TIES = [[0.8, 1.1], [18.9, 19.2]]
  TIE_Y = [2.0, 136.8]
  SPINES = [[0.3, 1.1], [18.9, 19.7]]
  BAND_SPINES = [[0.3, 0.6], [19.4, 19.7]]
  IOVSS_STRAPS = [[0.3, 1.1], [19.0, 19.7]]  # Metal2, clear of the det line
  TIE_ROW_H = 0.36
  TIE_ROW_GAP = 0.7                # row to the band above it

  # LOWER PART
  R_X0 = 2.6
  R_Y0 = 3.0
  R_PITCH = 1.0
  R_W = 0.5
  DRAIN_LINE = [1.4, 2.2]          # Metal2, drain rail down to the detector and driver
  SOURCE_LINE = [16.6, 17.2]       # Metal2, source rail down to the capacitor and keeper
  DET_LINE = [18.1, 18.7]          # Metal2, detector node
  CAP_X = 3.0
  STACK_Y = 137.8

  def self.rect(layout, cell, name, x0, y0, x1, y1)
    cell.shapes(B.layer(layout, name)).insert(B.box(x0, y0, x1, y1))
  end

  def self.label(layout, cell, net, metal, x, y)
    cell.shapes(B.layer(layout, metal)).insert(RBA::Text.new(net, RBA::Trans.new((x / B::DBU).round, (y / B::DBU).round)))
  end

  # A row of cuts along a strip, inset by the endcap.
  def self.row(layout, cell, cut, x0, x1, yc)
    B.cuts(layout, cell, cut, x0 + 0.05, yc - 0.095, x1 - 0.05, yc + 0.095)
  end

  def self.column(layout, cell, cut, xc, y0, y1)
    B.cuts(layout, cell, cut, xc - 0.095, y0 + 0.05, xc + 0.095, y1 - 0.05)
  end

  def self.build(p)
    layout = B.new_layout
    top = layout.create_cell(p[:name])
    width = p[:width]
    kind = DEVICES.fetch(p[:kind])
    holes = Hash.new { |hash, key| hash[key] = RBA::Region.new }

    clamp_bands(layout, top, p, kind, holes)
    y = detector_resistor(layout, top, p)
    y = detector_capacitor(layout, top, p, y)
    driver_and_keeper(layout, top, p, kind, y)
    rail_stacks(layout, top, p)
    substrate_ties(layout, top, p)

    B.draw(layout, top, width, holes)
    B.write(layout, top, p[:out] || "build/gds/#{p[:name]}.gds")
  end

  # Each band holds two columns of `fingers` fingers; rows of even index are
  # sources, odd ones drains. The `direct` side rises into the Metal3 rail
  # over the band, the other through Metal3 islands into the Metal4 rail.
  def self.clamp_bands(layout, top, p, kind, holes)
    c = p[:clamp]
    w = c[:finger_w]
    fingers = c[:fingers]
    device = B.device(layout, kind["nmos"], { "w" => "#{fingers * w}u", "l" => "#{c[:l]}u", "ng" => "#{fingers}" })
    pitch = c[:l] + PITCH_OVER_L
    columns = [[COLUMN_X[0], COLUMN_X[0] + w], [COLUMN_X[1] - w, COLUMN_X[1]]]
    raise "finger width #{w} leaves no room for the gate bar" if columns[0][1] + 0.15 > GATE_BAR[0] + 1e-6

    p[:bands].each do |band|
      y0 = band[:y]
      check_band(p, band, y0, y0 + fingers * pitch + 0.3)
      columns.each { |x0, x1| B.place(top, device, x1, y0, 90, false) }
      (fingers + 1).times do |index|
        yc = y0 + 0.15 + index * pitch
        columns.each do |x0, x1|
          rect(layout, top, "Metal1", x0, yc - STRIP_H / 2, x1, yc + STRIP_H / 2)
          row(layout, top, "Via1", x0, x1, yc)
        end
        rect(layout, top, "Metal2", COLUMN_X[0], yc - STRIP_H / 2, COLUMN_X[1], yc + STRIP_H / 2)
        side = index.even? ? :source : :drain
        if side == band[:direct]
          row(layout, top, "Via2", COLUMN_X[0], COLUMN_X[1], yc)
        else
          island = B.box(ISLAND_X[0], yc - STRIP_H / 2, ISLAND_X[1], yc + STRIP_H / 2)
          top.shapes(B.layer(layout, "Metal3")).insert(island)
          row(layout, top, "Via2", ISLAND_X[0], ISLAND_X[1], yc)
          row(layout, top, "Via3", ISLAND_X[0], ISLAND_X[1], yc)
          clear = (ISLAND_SPACE / B::DBU).round
          holes["Metal3"].insert(island.enlarged(clear, clear))
        end
      end

      # gate bar joining the finger ends of both columns
      g0 = y0 + 0.34
      g1 = y0 + 0.34 + (fingers - 1) * pitch + c[:l]
      rect(layout, top, "GatPoly", GATE_BAR[0], g0, GATE_BAR[1], g1)
      column(layout, top, "Cont", GATE_BAR.sum / 2, g0 + 0.02, g1 - 0.02)
    end
  end

  # rppd segments standing in a row, joined head to head into a meander; an
  # even count puts both ends at the top. Returns the top of the block.
  def self.detector_resistor(layout, top, p)
    d = p[:detector]
    n = d[:segments]
    raise "the detector needs an even number of segments" unless n.even?
    l = d[:segment_l]
    segment = B.device(layout, "rppd", { "w" => "#{R_W}u", "l" => "#{l}u" })
    xs = (0...n).map { |i| R_X0 + i * R_PITCH }
    xs.each { |x| B.place(top, segment, x, R_Y0) }
    x_last = xs.last
    rect(layout, top, "pSD", R_X0 - 0.18, R_Y0 - 0.61, x_last + R_W + 0.18, R_Y0 + l + 0.61)
    rect(layout, top, "EXTBlock", R_X0 - 0.2, R_Y0 - 0.61, x_last + R_W + 0.2, R_Y0 + l + 0.61)
    rect(layout, top, "SalBlock", R_X0 - 0.2, R_Y0, x_last + R_W + 0.2, R_Y0 + l)

    low = [R_Y0 - 0.43, R_Y0 - 0.13]
    high = [R_Y0 + l + 0.13, R_Y0 + l + 0.43]
    (n - 1).times do |i|
      y0, y1 = i.even? ? low : high
      rect(layout, top, "Metal1", xs[i] + 0.02, y0, xs[i + 1] + R_W - 0.02, y1)
    end

    # ends: the first segment to the drain rail's line, the last to det
    rect(layout, top, "Metal1", DRAIN_LINE[0], high[0], xs[0] + R_W - 0.02, high[1])
    row(layout, top, "Via1", DRAIN_LINE[0] + 0.1, DRAIN_LINE[1] - 0.1, high.sum / 2)
    rect(layout, top, "Metal1", xs[-1] + 0.02, high[0], DET_LINE[1], high[1])
    row(layout, top, "Via1", DET_LINE[0], DET_LINE[1], high.sum / 2)
    rect(layout, top, "Metal2", DRAIN_LINE[0], high[0] - 0.1, DRAIN_LINE[1], STACK_Y + 0.4)
    rect(layout, top, "Metal2", DET_LINE[0], high[0] - 0.1, DET_LINE[1], high[1] + 0.1)
    R_Y0 + l + 0.61
  end

  # Thick-oxide NMOS rows, gate on det and drain, source on the source rail.
  # Each row: a Metal1 bar under it joining the sources and drains, the
  # fingers, and a poly gate bar over it. Returns the top of the block.
  def self.detector_capacitor(layout, top, p, y_start)
    d = p[:detector]
    fingers = d[:cap_fingers]
    fw = d[:cap_finger_w]
    gl = d[:cap_l]
    cap = B.device(layout, "nmosHV", { "w" => "#{fingers * fw}u", "l" => "#{gl}u", "ng" => "#{fingers}" })
    active_w = fingers * (gl + 0.38) + 0.3
    pitch = gl + 0.38
    y = y_start + 0.9
    first_a0 = nil
    last_a1 = nil
    d[:cap_rows].times do
      a0 = y + 0.8
      a1 = a0 + fw
      first_a0 ||= a0
      last_a1 = a1
      B.place(top, cap, CAP_X, a0)
      rect(layout, top, "Metal1", CAP_X, y, SOURCE_LINE[1], y + 0.4)
      row(layout, top, "Via1", SOURCE_LINE[0], SOURCE_LINE[1], y + 0.2)
      (fingers + 1).times do |i|
        x = CAP_X + 0.07 + i * pitch
        rect(layout, top, "Metal1", x, y + 0.4, x + 0.16, a0)
      end
      g0 = CAP_X + 0.34
      g1 = g0 + (fingers - 1) * pitch + gl
      rect(layout, top, "GatPoly", g0, a1 + 0.1, g1, a1 + 0.7)
      fingers.times do |i|
        gx = g0 + i * pitch
        B.cuts(layout, top, "Cont", gx + 0.3, a1 + 0.32, gx + gl - 0.3, a1 + 0.48)
      end
      rect(layout, top, "Metal1", g0, a1 + 0.2, DET_LINE[1], a1 + 0.6)
      row(layout, top, "Via1", DET_LINE[0], DET_LINE[1], a1 + 0.4)
      y = a1 + 0.9
    end
    rect(layout, top, "ThickGateOx", CAP_X - 0.27, first_a0 - 0.52, CAP_X + active_w + 0.27, last_a1 + 1.04)
    rect(layout, top, "Metal2", SOURCE_LINE[0], y_start + 0.9, SOURCE_LINE[1], STACK_Y + 0.4)
    rect(layout, top, "Metal2", DET_LINE[0], y_start - 0.5, DET_LINE[1], last_a1 + 0.7)
    y
  end

  # Driver PMOS (source on the drain rail) and keeper NMOS (source on the
  # source rail), gates joined on one poly line to det, drains to the strap.
  def self.driver_and_keeper(layout, top, p, kind, y_start)
    dr = p[:driver]
    kp = p[:keeper]
    gate_y = [y_start + 0.6, y_start + 1.1]
    a0 = gate_y[1] + 0.15
    pmos_x = 11.0
    keeper_x = 14.0
    pmos = B.device(layout, kind["pmos"], { "w" => "#{dr[:w]}u", "l" => "#{dr[:l]}u", "ng" => "#{dr[:ng]}" })
    keeper = B.device(layout, kind["nmos"], { "w" => "#{kp[:w]}u", "l" => "#{kp[:l]}u", "ng" => "1" })
    finger_w = dr[:w] / dr[:ng]
    pitch = dr[:l] + 0.38
    pmos_w = dr[:ng] * pitch + 0.3
    B.place(top, pmos, pmos_x, a0)
    B.place(top, keeper, keeper_x, a0)
    a1 = a0 + finger_w
    raise "the driver overlaps the rail stacks" if a1 + 2.0 > STACK_Y - 0.6

    # n-well tie over the driver
    tie_y = a1 + 0.7
    tie = B.device(layout, "ntap1", { "w" => "#{pmos_w}u", "l" => "1u" })
    B.place(top, tie, pmos_x, tie_y)
    rect(layout, top, "NWell", pmos_x - 0.31, a0 - 0.31, pmos_x + pmos_w + 0.31, tie_y + 1.24)

    # joined gates, contacted between the two devices, and det up to them
    rect(layout, top, "Metal2", DET_LINE[0], y_start - 1.0, DET_LINE[1], gate_y[1])
    k_gate = [keeper_x + 0.34, keeper_x + 0.34 + kp[:l]]
    rect(layout, top, "GatPoly", pmos_x + 0.34, gate_y[0], k_gate[1], gate_y[1])
    dr[:ng].times do |i|
      gx = pmos_x + 0.34 + i * pitch
      rect(layout, top, "GatPoly", gx, gate_y[1] - 0.05, gx + dr[:l], a0)
    end
    contact_x = (pmos_x + pmos_w + keeper_x) / 2
    B.cuts(layout, top, "Cont", contact_x - 0.08, gate_y.sum / 2 - 0.08, contact_x + 0.08, gate_y.sum / 2 + 0.08)
    rect(layout, top, "Metal1", contact_x - 0.13, gate_y[0] + 0.05, DET_LINE[1], gate_y[1] - 0.05)
    row(layout, top, "Via1", DET_LINE[0], DET_LINE[1], gate_y.sum / 2)

    # strips: sources of the driver up to the tie, and to the drain rail's
    # line on Metal2; drains of both to the strap on Metal2
    trig_y = a0 + 0.5
    feed_y = a0 + [finger_w - 0.5, 1.3].max
    (dr[:ng] + 1).times do |i|
      x = pmos_x + 0.07 + i * pitch
      if i.even?
        rect(layout, top, "Metal1", x, a1, x + 0.16, tie_y + 0.2)
        rect(layout, top, "Metal1", x - 0.025, feed_y - 0.25, x + 0.185, feed_y + 0.25)
        column(layout, top, "Via1", x + 0.08, feed_y - 0.25, feed_y + 0.25)
      else
        rect(layout, top, "Metal1", x - 0.025, trig_y - 0.25, x + 0.185, trig_y + 0.25)
        column(layout, top, "Via1", x + 0.08, trig_y - 0.25, trig_y + 0.25)
      end
    end
    rect(layout, top, "Metal2", DRAIN_LINE[0], feed_y - 0.2, pmos_x + pmos_w, feed_y + 0.2)
    kx = keeper_x + 0.07
    rect(layout, top, "Metal1", kx - 0.025, trig_y - 0.25, kx + 0.185, trig_y + 0.25)
    column(layout, top, "Via1", kx + 0.08, trig_y - 0.25, trig_y + 0.25)
    rect(layout, top, "Metal2", STRAP[0], trig_y - 0.2, kx + 0.185, trig_y + 0.2)
    row(layout, top, "Via1", STRAP[0], STRAP[1], trig_y)

    # keeper source to the source rail's line
    ks = keeper_x + 0.07 + kp[:l] + 0.38
    rect(layout, top, "Metal1", ks, a0, SOURCE_LINE[1], a0 + 0.4)
    row(layout, top, "Via1", SOURCE_LINE[0], SOURCE_LINE[1], a0 + 0.2)

    # the strap from here to the top band
    c = p[:clamp]
    top_y = p[:bands].map { |band| band[:y] }.max + c[:fingers] * (c[:l] + PITCH_OVER_L) + 0.3
    rect(layout, top, "Metal1", STRAP[0], trig_y - 0.25, STRAP[1], top_y)
    label(layout, top, "trig", "Metal1", STRAP.sum / 2, STACK_Y)
    label(layout, top, "det", "Metal2", DET_LINE.sum / 2, gate_y[1] - 0.5)
  end

  # Stacks from the two lines up to tabs under the lowest band, each on the
  # lowest metal where its rail lies over that band.
  def self.rail_stacks(layout, top, p)
    band_y = p[:bands].map { |band| band[:y] }.min
    drain_top = rail_metal(p[:rails][:drain], band_y)
    source_top = rail_metal(p[:rails][:source], band_y)
    B.via_stack(layout, top, DRAIN_LINE[0] + 0.6, 6.0, STACK_Y, "Metal1", drain_top)
    rect(layout, top, drain_top, DRAIN_LINE[0] + 0.6, STACK_Y - 0.4, 6.0, band_y - 0.1)
    B.via_stack(layout, top, 14.0, SOURCE_LINE[1] + 0.8, STACK_Y, "Metal1", source_top)
    rect(layout, top, source_top, 14.0, STACK_Y - 0.4, SOURCE_LINE[1] + 0.8, band_y - 0.1)
  end

  # The lowest metal on which the ring puts `net` over height y.
  def self.rail_metal(net, y)
    B::METALS.find do |metal|
      B::RAILS.any? { |n, metals, spans| n == net && metals.include?(metal) && spans.any? { |y0, y1| y0 <= y && y <= y1 } }
    end or raise "no #{net} rail over y #{y}"
  end

  # A band needs its direct side's rail on Metal3 and the other side's on
  # Metal4 over all its rows.
  def self.check_band(p, band, y0, y1)
    direct = p[:rails][band[:direct]]
    other = p[:rails][band[:direct] == :source ? :drain : :source]
    [[direct, "Metal3"], [other, "Metal4"]].each do |net, metal|
      covered = B::RAILS.any? do |n, metals, spans|
        n == net && metals.include?(metal) && spans.any? { |s0, s1| s0 <= y0 + 0.1 + 1e-6 && y1 - 0.1 <= s1 + 1e-6 }
      end
      raise "the band at y #{y0} needs #{net} on #{metal} over it" unless covered
    end
  end

  # ptap strips along both sides of the lower part, strapped to the iovss
  # rails on Metal2; below each band a ptap row on either side of the strap
  def self.substrate_ties(layout, top, p)
    tie = B.device(layout, "ptap1", { "w" => "#{TIES[0][1] - TIES[0][0]}u", "l" => "#{TIE_Y[1] - TIE_Y[0]}u" })
    spans = B::RAILS.select { |net, metals, _| net == "iovss" && metals.include?("Metal3") }.flat_map { |_, _, s| s }
    TIES.zip(SPINES, IOVSS_STRAPS).each do |(x0, x1), (s0, s1), (m0, m1)|
      B.place(top, tie, x0, TIE_Y[0])
      rect(layout, top, "Metal1", s0, TIE_Y[0], s1, TIE_Y[1])
      spans.each do |y0, y1|
        rect(layout, top, "Metal2", m0, y0 + 0.3, m1, y1 - 0.3)
        B.cuts(layout, top, "Via1", m0 + 0.05, y0 + 0.35, m1 - 0.05, y1 - 0.35)
        B.cuts(layout, top, "Via2", m0 + 0.05, y0 + 0.35, m1 - 0.05, y1 - 0.35)
      end
    end

    rows = p[:bands].map { |band| band[:y] - TIE_ROW_GAP - TIE_ROW_H }
    halves = [[TIES[0][0], STRAP[0] - 0.3], [STRAP[1] + 0.3, TIES[1][1]]]
    BAND_SPINES.each { |m0, m1| rect(layout, top, "Metal1", m0, TIE_Y[1] - 0.5, m1, rows.max + TIE_ROW_H) }
    metal = [[BAND_SPINES[0][0], halves[0][1]], [halves[1][0], BAND_SPINES[1][1]]]
    rows.each do |y|
      halves.zip(metal).each do |(x0, x1), (m0, m1)|
        row = B.device(layout, "ptap1", { "w" => "#{(x1 - x0).round(3)}u", "l" => "#{TIE_ROW_H}u" })
        B.place(top, row, x0, y)
        rect(layout, top, "Metal1", m0, y, m1, y + TIE_ROW_H)
      end
    end
  end
end
