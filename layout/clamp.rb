# encoding: utf-8
# Rail clamp generator: an RC detector, a driver, a keeper and a multi-finger
# NMOS clamp between two rails, after Fig. 11 of the ESD paper on mixed-voltage
# I/O in its MOS form. The layout has three parts:
#   - the clamp core, in one of two forms:
#     bands: fingers along x under two rails that lie one over the other
#       (vdd and vss), two columns to a band with one gate bar between them;
#       each source and drain row rises on its own via stack, straight into
#       the Metal3 rail above it or through an island in that rail to the
#       Metal4 rail;
#     columns: fingers along y that reach from under one rail to under the
#       other (iovss and iovdd), each source and drain strip joined to its
#       rail where the rail lies over it, or the drains to a plate stacked up
#       to the esd track;
#   - the support block: the detector resistor (rppd) and capacitor
#     (thick-oxide NMOS gate), the driver and the keeper, stacked in a given
#     order and wired on vertical Metal2 lines, which reach the rails by via
#     stacks, by vias where a rail lies over them, or by the esd plate;
#   - substrate ties on iovss only: strips along both sides and, beside a
#     support part that lies out of their reach (LU.b), a strip out to the
#     right side's.
load File.join(File.dirname(__FILE__), "ring.rb")

module BovraClamp
  B = BovraRing

  DEVICES = {
    "lv" => { "nmos" => "nmos", "pmos" => "pmos" },
    "hv" => { "nmos" => "nmosHV", "pmos" => "pmosHV" },
  }
  PITCH_OVER_L = 0.38              # contacted finger pitch of the kit's MOS PCells, less L
  M1_SPACE = 0.18                  # M1.b
  M2_SPACE = 0.21                  # Mn.b
  M1_WIDE_SPACE = 0.22             # M1.e, beside a line over 0.3 um wide
  TIE_LEAST = 0.3                  # one contact in active: Cnt.a and Cnt.c
  # LU.b: every part of N+Activ within 20 um of a substrate tie; the side
  # ties are taken to reach 19.5 um, one of the deck's 0.5 um sizing steps
  # short
  TIE_REACH = 19.5
  TIE_GAP = 1.0                    # a support part's tie from its active or thick oxide
  SUPPORT_TIE_H = 0.36

  # STRAP
  STRAP_W = 0.5                    # Metal1 from the driver's trig pad to the core's gate bar

  # BANDS
  STRIP_H = 0.25                   # Metal1 and Metal2 over each source or drain row
  ISLAND_SPACE = 0.24              # Mn.e, as the rail strips between islands are narrow
  TIE_ROW_H = 0.36
  TIE_ROW_GAP = 0.7                # row to the band above it
  STACK_Y = 137.8                  # via stacks from the lines up to tabs under the lower band

  # COLUMNS
  CORE_X0 = 2.5
  STRIP_W = 0.3                    # Metal1 over each source or drain strip
  STRIP_M2 = 0.4                   # Metal2 over it
  BLOCK_GAP = 1.3                  # between blocks, for a tie column
  PLATE = [134.6, 139.4]           # esd plate, Metal2 to Metal5, between the iovss and vdd rails
  PLATE_TM1 = [135.64, 138.36]     # TopMetal1 part, TM1.b from both rails

  # SUPPORT BLOCK
  R_X0 = 2.6
  R_PITCH = 1.0
  R_W = 0.5
  CAP_X = 3.0

  def self.build(p)
    Generator.new(p).run
  end

  class Generator
    def initialize(p)
      @p = p
      @w = p[:width]
      @kind = DEVICES.fetch(p[:kind])
      @layout = B.new_layout
      @top = @layout.create_cell(p[:name])
      @holes = Hash.new { |hash, key| hash[key] = RBA::Region.new }
      # where each support line is touched, for its extent
      @touch = Hash.new { |hash, key| hash[key] = [] }

      # Substrate ties: the kit's I/O cells run guard rings up to their
      # sides, whose NWell and pSD reach up to 0.5 um into a neighbour, so
      # no tie comes nearer the sides than 0.8 um.
      @ties = [[0.8, 1.1], [@w - 1.1, @w - 0.8]]
      @spines = [[0.3, 1.1], [@w - 1.1, @w - 0.3]]
      @iovss_straps = [[0.3, 1.1], [@w - 1.0, @w - 0.3]]
      @drain_line = [1.4, 2.2]
      @source_line = [@w - 3.4, @w - 2.8]
      @det_line = [@w - 1.9, @w - 1.3]
      # set by the core, over its gate bar
      @strap = nil
      # y spans of the support parts, for the strap's path
      @parts = {}
    end

    def run
      gate_y = @p[:core][:style] == :bands ? bands : columns
      y = @p[:support][:y]
      @p[:support][:order].each do |part|
        y0 = y
        y = case part
            when :resistor then resistor(y)
            when :capacitor then capacitor(y)
            when :driver then driver(y, gate_y)
            end
        @parts[part] = [y0, y]
      end
      check_strap_path
      lines
      ties
      B.draw(@layout, @top, @w, @holes)
      B.write(@layout, @top, @p[:out] || "build/gds/#{@p[:name]}.gds")
    end

    def rect(name, x0, y0, x1, y1)
      @top.shapes(B.layer(@layout, name)).insert(B.box(x0, y0, x1, y1))
    end

    def label(net, metal, x, y)
      text = RBA::Text.new(net, RBA::Trans.new((x / B::DBU).round, (y / B::DBU).round))
      @top.shapes(B.layer(@layout, metal)).insert(text)
    end

    # a row of cuts along a strip, inset by the endcap
    def row(cut, x0, x1, yc)
      B.cuts(@layout, @top, cut, x0 + 0.05, yc - 0.095, x1 - 0.05, yc + 0.095)
    end

    def column(cut, xc, y0, y1)
      B.cuts(@layout, @top, cut, xc - 0.095, y0 + 0.05, xc + 0.095, y1 - 0.05)
    end

    def net(side)
      @p[:rails].fetch(side)
    end

    # M3 spans of a net's rails
    def m3_spans(name)
      B::RAILS.select { |n, metals, _| n == name && metals.include?("Metal3") }.flat_map { |_, _, s| s }
    end

    # CORE: BANDS
    # Each band holds two columns of `fingers` fingers; rows of even index
    # are sources, odd ones drains. The `direct` side rises into the Metal3
    # rail over the band, the other through Metal3 islands into the Metal4
    # rail. Returns the top of the upper band, where the strap ends.
    def bands
      c = @p[:core]
      w = c[:finger_w]
      fingers = c[:fingers]
      pitch = c[:l] + PITCH_OVER_L
      outer = [1.05, @w - 1.05]
      gate_bar = [@w / 2 - 0.3, @w / 2 + 0.3]
      islands = [2.6, @w - 2.6]
      device = B.device(@layout, @kind["nmos"], { "w" => "#{fingers * w}u", "l" => "#{c[:l]}u", "ng" => "#{fingers}" })
      columns = [[outer[0], outer[0] + w], [outer[1] - w, outer[1]]]
      raise "finger width #{w} leaves no room for the gate bar" if columns[0][1] + 0.15 > gate_bar[0] + 1e-6

      # The bands' gate bars have no Metal1 of their own: the strap runs on
      # up over their contact columns.
      @strap = [gate_bar.sum / 2 - STRAP_W / 2, gate_bar.sum / 2 + STRAP_W / 2]

      c[:bands].each do |band|
        y0 = band[:y]
        check_band(band, y0, y0 + fingers * pitch + 0.3)
        columns.each { |_, x1| B.place(@top, device, x1, y0, 90, false) }
        (fingers + 1).times do |index|
          yc = y0 + 0.15 + index * pitch
          columns.each do |x0, x1|
            rect("Metal1", x0, yc - STRIP_H / 2, x1, yc + STRIP_H / 2)
            row("Via1", x0, x1, yc)
          end
          rect("Metal2", outer[0], yc - STRIP_H / 2, outer[1], yc + STRIP_H / 2)
          side = index.even? ? :source : :drain
          if side == band[:direct]
            row("Via2", outer[0], outer[1], yc)
          else
            island = B.box(islands[0], yc - STRIP_H / 2, islands[1], yc + STRIP_H / 2)
            @top.shapes(B.layer(@layout, "Metal3")).insert(island)
            row("Via2", islands[0], islands[1], yc)
            row("Via3", islands[0], islands[1], yc)
            clear = (ISLAND_SPACE / B::DBU).round
            @holes["Metal3"].insert(island.enlarged(clear, clear))
          end
        end

        # gate bar joining the finger ends of both columns
        g0 = y0 + 0.34
        g1 = y0 + 0.34 + (fingers - 1) * pitch + c[:l]
        rect("GatPoly", gate_bar[0], g0, gate_bar[1], g1)
        column("Cont", gate_bar.sum / 2, g0 + 0.02, g1 - 0.02)
      end
      band_ties
      c[:bands].map { |band| band[:y] }.max + fingers * pitch + 0.3
    end

    # A band needs its direct side's rail on Metal3 and the other side's on
    # Metal4 over all its rows.
    def check_band(band, y0, y1)
      direct = net(band[:direct])
      other = net(band[:direct] == :source ? :drain : :source)
      [[direct, "Metal3"], [other, "Metal4"]].each do |name, metal|
        covered = B::RAILS.any? do |n, metals, spans|
          n == name && metals.include?(metal) && spans.any? { |s0, s1| s0 <= y0 + 0.1 + 1e-6 && y1 - 0.1 <= s1 + 1e-6 }
        end
        raise "the band at y #{y0} needs #{name} on #{metal} over it" unless covered
      end
    end

    # a ptap row below each band, on either side of the strap, joined to the
    # side spines on Metal1
    def band_ties
      band_spines = [[0.3, 0.6], [@w - 0.6, @w - 0.3]]
      rows = @p[:core][:bands].map { |band| band[:y] - TIE_ROW_GAP - TIE_ROW_H }
      halves = [[@ties[0][0], @strap[0] - 0.3], [@strap[1] + 0.3, @ties[1][1]]]
      if halves.any? { |x0, x1| x1 - x0 < TIE_LEAST - 1e-6 }
        raise "the band ties have no room beside the strap at x #{@strap[0]} (width #{@w})"
      end
      metal = [[band_spines[0][0], halves[0][1]], [halves[1][0], band_spines[1][1]]]
      band_spines.each { |m0, m1| rect("Metal1", m0, @p[:ties][1] - 0.5, m1, rows.max + TIE_ROW_H) }
      rows.each do |y|
        halves.zip(metal).each do |(x0, x1), (m0, m1)|
          tie = B.device(@layout, "ptap1", { "w" => "#{(x1 - x0).round(3)}u", "l" => "#{TIE_ROW_H}u" })
          B.place(@top, tie, x0, y)
          rect("Metal1", m0, y, m1, y + TIE_ROW_H)
        end
      end
    end

    # CORE: COLUMNS
    # Blocks of `fingers` fingers standing along y from c[:y], with a tie
    # column between blocks. Strips of even index are sources, odd ones
    # drains; each has Via1 along its whole length and Via2 into its rail's
    # Metal3 where c[:source_via] or c[:drain_via] says, or, with
    # c[:drain_plate], runs up into the esd plate. Returns the height of the
    # gate bar's Metal1, where the strap ends.
    def columns
      c = @p[:core]
      pitch = c[:l] + PITCH_OVER_L
      fingers = c[:fingers]
      length = c[:finger_w]
      y0 = c[:y]
      y1 = y0 + length
      block_w = fingers * pitch + 0.3
      device = B.device(@layout, @kind["nmos"], { "w" => "#{fingers * length}u", "l" => "#{c[:l]}u", "ng" => "#{fingers}" })
      xs = (0...c[:blocks]).map { |i| CORE_X0 + i * (block_w + BLOCK_GAP) }
      raise "the clamp core does not fit the cell" if xs.last + block_w > @w - 2.5 + 1e-6

      source_span = c[:source_via]
      drain_span = c[:drain_via] || [y0, PLATE[0]]
      xs.each do |bx|
        B.place(@top, device, bx, y0)
        (fingers + 1).times do |i|
          xc = bx + 0.15 + i * pitch
          rect("Metal1", xc - STRIP_W / 2, y0, xc + STRIP_W / 2, y1)
          column("Via1", xc, y0, y1)
          span = i.even? ? source_span : drain_span
          m0 = [y0, span[0]].min
          m1 = [y1, span[1]].max
          m1 = PLATE[0] if i.odd? && c[:drain_plate]
          rect("Metal2", xc - STRIP_M2 / 2, m0, xc + STRIP_M2 / 2, m1)
          column("Via2", xc, span[0], span[1]) unless i.odd? && c[:drain_plate]
        end

        # gate bar over the finger ends that face the support block
        g0 = bx + 0.34
        g1 = g0 + (fingers - 1) * pitch + c[:l]
        bar = c[:gate] == :top ? [y1 + 0.1, y1 + 0.7] : [y0 - 0.7, y0 - 0.1]
        rect("GatPoly", g0, bar[0], g1, bar[1])
        fingers.times do |i|
          gx = g0 + i * pitch
          B.cuts(@layout, @top, "Cont", gx + 0.05, bar.sum / 2 - 0.08, gx + c[:l] - 0.05, bar.sum / 2 + 0.08)
        end
      end
      if @kind["nmos"] == "nmosHV"
        rect("ThickGateOx", xs.first - 0.27, y0 - 1.0, xs.last + block_w + 0.27, y1 + 1.0)
      end

      # one Metal1 bar over the gate contacts of every block
      bar = c[:gate] == :top ? [y1 + 0.2, y1 + 0.6] : [y0 - 0.6, y0 - 0.2]
      rect("Metal1", xs.first + 0.34, bar[0], xs.last + block_w - 0.34, bar[1])
      place_strap(xs.first + 0.34, xs.last + block_w - 0.34)
      @core_y = [y0, y1]
      core_ties(xs, block_w, y0, y1)
      x1 = xs.last + block_w
      stitch(net(:source), source_span, CORE_X0, x1)
      stitch(net(:drain), drain_span, CORE_X0, x1) unless c[:drain_plate]
      plate(x1) if c[:drain_plate]
      c[:gate] == :top ? bar[0] : bar[1]
    end

    # The strap lands on the gate bar's Metal1, from x0 to x1, as near the
    # cell's centre as the bar allows. The driver stays where it is and its
    # trig run on Metal2 follows the strap.
    def place_strap(x0, x1)
      c = @p[:core]
      if x1 - x0 < STRAP_W - 1e-6
        raise "the gate bar is #{(x1 - x0).round(3)} um long, shorter than the #{STRAP_W} um strap " \
              "(core fingers #{c[:fingers]}, l #{c[:l]})"
      end
      centre = (@w / 2).clamp(x0 + STRAP_W / 2, x1 - STRAP_W / 2)
      @strap = [centre - STRAP_W / 2, centre + STRAP_W / 2]
    end

    # Cuts between the layers of a rail over the core, so that the clamp
    # current spreads into the rail's upper, thicker metals inside the cell.
    def stitch(name, span, x0, x1)
      pairs = [%w(Metal3 Metal4 Via3), %w(Metal4 Metal5 Via4), %w(Metal5 TopMetal1 TopVia1), %w(TopMetal1 TopMetal2 TopVia2)]
      pairs.each do |lower, upper, cut|
        _, _, below, above = B::CUT_RULES.fetch(cut)
        inset = [below, above].max
        rails = ->(metal) { B::RAILS.select { |n, metals, _| n == name && metals.include?(metal) }.flat_map { |_, _, sp| sp } }
        rails.(lower).each do |a0, a1|
          rails.(upper).each do |b0, b1|
            y0 = [a0, b0, span[0]].max + inset
            y1 = [a1, b1, span[1]].min - inset
            next if y1 - y0 < 1.0
            B.cuts(@layout, @top, cut, x0 + inset, y0, x1 - inset, y1)
          end
        end
      end
    end

    # ptap columns between blocks, on iovss through the source via span
    def core_ties(xs, block_w, y0, y1)
      span = @p[:core][:source_via]
      xs.each_cons(2) do |a, _|
        x0 = a + block_w + BLOCK_GAP / 2 - 0.15
        tie = B.device(@layout, "ptap1", { "w" => "0.3u", "l" => "#{(y1 - y0).round(3)}u" })
        B.place(@top, tie, x0, y0)
        top_y = [y1, span[1]].max
        rect("Metal1", x0, y0, x0 + 0.3, top_y)
        rect("Metal2", x0, span[0], x0 + 0.3, span[1])
        column("Via1", x0 + 0.15, [y0, span[0]].max, span[1])
        column("Via2", x0 + 0.15, span[0], span[1])
      end
    end

    # the esd plate: Metal2 to TopMetal1 between the iovss and vdd rails,
    # stacked into the esd track on TopMetal2
    def plate(x1)
      x0 = @drain_line[0]
      %w(Metal2 Metal3 Metal4 Metal5).each { |m| rect(m, x0, PLATE[0], x1, PLATE[1]) }
      rect("TopMetal1", x0, PLATE_TM1[0], x1, PLATE_TM1[1])
      %w(Via2 Via3 Via4).each { |cut| B.cut_blocks(@layout, @top, cut, x0 + 0.1, PLATE[0] + 0.1, x1 - 0.1, PLATE[1] - 0.1) }
      B.cut_blocks(@layout, @top, "TopVia1", x0 + 0.42, PLATE_TM1[0] + 0.42, x1 - 0.42, PLATE_TM1[1] - 0.42)
      B.cut_blocks(@layout, @top, "TopVia2", x0 + 0.5, PLATE_TM1[0] + 0.5, x1 - 0.5, PLATE_TM1[1] - 0.5)
      @touch[:drain] << PLATE[0] + 0.5
    end

    # SUPPORT BLOCK
    # rppd segments standing in a row, joined head to head into a meander;
    # an even count puts both ends at the top. Returns the top of the block.
    def resistor(y_start)
      d = @p[:detector]
      n = d[:segments]
      raise "the detector needs an even number of segments" unless n.even?
      l = d[:segment_l]
      r_y0 = y_start + 0.61
      segment = B.device(@layout, "rppd", { "w" => "#{R_W}u", "l" => "#{l}u" })
      xs = (0...n).map { |i| R_X0 + i * R_PITCH }
      raise "the detector resistor does not fit the cell" if xs.last + R_W + 0.2 > @ties[1][0] - 0.5
      xs.each { |x| B.place(@top, segment, x, r_y0) }
      rect("pSD", R_X0 - 0.18, r_y0 - 0.61, xs.last + R_W + 0.18, r_y0 + l + 0.61)
      rect("EXTBlock", R_X0 - 0.2, r_y0 - 0.61, xs.last + R_W + 0.2, r_y0 + l + 0.61)
      rect("SalBlock", R_X0 - 0.2, r_y0, xs.last + R_W + 0.2, r_y0 + l)

      low = [r_y0 - 0.43, r_y0 - 0.13]
      high = [r_y0 + l + 0.13, r_y0 + l + 0.43]
      (n - 1).times do |i|
        y0, y1 = i.even? ? low : high
        rect("Metal1", xs[i] + 0.02, y0, xs[i + 1] + R_W - 0.02, y1)
      end

      # ends: the first segment to the drain line, the last to det
      rect("Metal1", @drain_line[0], high[0], xs[0] + R_W - 0.02, high[1])
      row("Via1", @drain_line[0] + 0.1, @drain_line[1] - 0.1, high.sum / 2)
      rect("Metal1", xs[-1] + 0.02, high[0], @det_line[1], high[1])
      row("Via1", @det_line[0], @det_line[1], high.sum / 2)
      @touch[:drain] << high[0] - 0.1 << high[1] + 0.1
      @touch[:det] << high[0] - 0.1 << high[1] + 0.1
      r_y0 + l + 0.61
    end

    # Thick-oxide NMOS rows, gate on det, drain and source on the source
    # line. Each row: a Metal1 bar under it joining the sources and drains,
    # the fingers, and a poly gate bar over it. Returns the top of the block.
    def capacitor(y_start)
      d = @p[:detector]
      fingers = d[:cap_fingers]
      fw = d[:cap_finger_w]
      gl = d[:cap_l]
      pitch = gl + PITCH_OVER_L
      active_w = fingers * pitch + 0.3
      raise "the detector capacitor does not fit the cell" if CAP_X + active_w + 0.3 > @source_line[0]
      cap = B.device(@layout, "nmosHV", { "w" => "#{fingers * fw}u", "l" => "#{gl}u", "ng" => "#{fingers}" })
      y = y_start + 0.9
      first_a0 = nil
      last_a1 = nil
      d[:cap_rows].times do
        a0 = y + 0.8
        a1 = a0 + fw
        first_a0 ||= a0
        last_a1 = a1
        B.place(@top, cap, CAP_X, a0)
        rect("Metal1", CAP_X, y, @source_line[1], y + 0.4)
        row("Via1", @source_line[0], @source_line[1], y + 0.2)
        tie_strip(CAP_X + active_w + 0.27 + TIE_GAP, a0 + (fw - SUPPORT_TIE_H) / 2) if far(CAP_X, CAP_X + active_w)
        (fingers + 1).times do |i|
          x = CAP_X + 0.07 + i * pitch
          rect("Metal1", x, y + 0.4, x + 0.16, a0)
        end
        g0 = CAP_X + 0.34
        g1 = g0 + (fingers - 1) * pitch + gl
        rect("GatPoly", g0, a1 + 0.1, g1, a1 + 0.7)
        fingers.times do |i|
          gx = g0 + i * pitch
          B.cuts(@layout, @top, "Cont", gx + 0.3, a1 + 0.32, gx + gl - 0.3, a1 + 0.48)
        end
        rect("Metal1", g0, a1 + 0.2, @det_line[1], a1 + 0.6)
        row("Via1", @det_line[0], @det_line[1], a1 + 0.4)
        @touch[:source] << y << y + 0.4
        @touch[:det] << a1 + 0.2 << a1 + 0.6
        y = a1 + 0.9
      end
      rect("ThickGateOx", CAP_X - 0.27, first_a0 - 0.52, CAP_X + active_w + 0.27, last_a1 + 1.04)
      y
    end

    # Driver PMOS (source on the drain line) and keeper NMOS (source on the
    # source line), gates joined on one poly line to det, drains to the
    # strap, which runs to the core's gate at gate_y.
    def driver(y_start, gate_y)
      dr = @p[:driver]
      kp = @p[:keeper]
      gate = [y_start + 0.6, y_start + 1.1]
      a0 = gate[1] + 0.15
      hv = @kind["pmos"] == "pmosHV"
      well = hv ? 0.62 : 0.31
      pmos = B.device(@layout, @kind["pmos"], { "w" => "#{dr[:w]}u", "l" => "#{dr[:l]}u", "ng" => "#{dr[:ng]}" })
      keeper = B.device(@layout, @kind["nmos"], { "w" => "#{kp[:w]}u", "l" => "#{kp[:l]}u", "ng" => "1" })
      finger_w = dr[:w] / dr[:ng]
      pitch = dr[:l] + PITCH_OVER_L
      pmos_w = dr[:ng] * pitch + 0.3
      pmos_x = @w / 2 + 1.0
      keeper_x = [@w / 2 + 4.0, pmos_x + pmos_w + well + 1.0].max
      B.place(@top, pmos, pmos_x, a0)
      B.place(@top, keeper, keeper_x, a0)
      a1 = a0 + finger_w
      raise "the keeper does not fit the cell" if keeper_x + kp[:l] + 0.68 > @source_line[0]

      # n-well tie over the driver
      tie_y = a1 + 0.7
      tie = B.device(@layout, "ntap1", { "w" => "#{pmos_w}u", "l" => "1u" })
      B.place(@top, tie, pmos_x, tie_y)
      well_top = tie_y + 1.0 + (hv ? well : 0.24)
      rect("NWell", pmos_x - well, a0 - well, pmos_x + pmos_w + well, well_top)
      block_top = well_top
      if hv
        block_top = well_top + 0.3
        rect("ThickGateOx", pmos_x - 0.9, y_start, keeper_x + kp[:l] + 0.68 + 0.27, block_top)
        block_top += 0.2
      end

      # joined gates, contacted between the two devices
      k_gate = [keeper_x + 0.34, keeper_x + 0.34 + kp[:l]]
      rect("GatPoly", pmos_x + 0.34, gate[0], k_gate[1], gate[1])
      dr[:ng].times do |i|
        gx = pmos_x + 0.34 + i * pitch
        rect("GatPoly", gx, gate[1] - 0.05, gx + dr[:l], a0)
      end
      contact_x = (pmos_x + pmos_w + keeper_x) / 2
      B.cuts(@layout, @top, "Cont", contact_x - 0.08, gate.sum / 2 - 0.08, contact_x + 0.08, gate.sum / 2 + 0.08)
      rect("Metal1", contact_x - 0.13, gate[0] + 0.05, @det_line[1], a0 - M1_WIDE_SPACE)
      row("Via1", @det_line[0], @det_line[1], gate.sum / 2)
      @touch[:det] << gate[0] << gate[1]

      # sources of the driver up to the tie, and to the drain line on
      # Metal2; drains of both to the strap on Metal2
      trig_y = a0 + 0.5
      feed_y = a0 + [finger_w - 0.5, 1.3].max
      (dr[:ng] + 1).times do |i|
        x = pmos_x + 0.07 + i * pitch
        if i.even?
          rect("Metal1", x, a1, x + 0.16, tie_y + 0.2)
          rect("Metal1", x - 0.025, feed_y - 0.25, x + 0.185, feed_y + 0.25)
          column("Via1", x + 0.08, feed_y - 0.25, feed_y + 0.25)
        else
          rect("Metal1", x - 0.025, trig_y - 0.25, x + 0.185, trig_y + 0.25)
          column("Via1", x + 0.08, trig_y - 0.25, trig_y + 0.25)
        end
      end
      rect("Metal2", @drain_line[0], feed_y - 0.2, pmos_x + pmos_w, feed_y + 0.2)
      @touch[:drain] << feed_y - 0.2 << feed_y + 0.2
      kx = keeper_x + 0.07
      check_strap_x(pmos_x, kx + 0.185)
      rect("Metal1", kx - 0.025, trig_y - 0.25, kx + 0.185, trig_y + 0.25)
      column("Via1", kx + 0.08, trig_y - 0.25, trig_y + 0.25)
      rect("Metal2", @strap[0], trig_y - 0.2, kx + 0.185, trig_y + 0.2)
      row("Via1", @strap[0], @strap[1], trig_y)

      # keeper source to the source line
      ks = keeper_x + 0.07 + kp[:l] + 0.38
      rect("Metal1", ks, a0, @source_line[1], a0 + 0.4)
      row("Via1", @source_line[0], @source_line[1], a0 + 0.2)
      keeper_end = keeper_x + kp[:l] + 0.68
      tie_strip(keeper_end + 0.27 + TIE_GAP, a0 + 0.65) if far(keeper_x, keeper_end)
      @touch[:source] << a0 << a0 + 0.4

      # the strap to the core's gate
      @trig_y = trig_y
      @strap_y = [[trig_y - 0.25, gate_y].min, [trig_y + 0.25, gate_y].max]
      rect("Metal1", @strap[0], @strap_y[0], @strap[1], @strap_y[1])
      label("trig", "Metal1", @strap.sum / 2, (trig_y + gate_y) / 2)
      label("det", "Metal2", @det_line.sum / 2, gate[1] - 0.5)
      block_top
    end

    # SUPPORT TIES
    # whether some part of x0..x1 lies out of the side ties' reach
    def far(x0, x1)
      [x0, @ties[0][1] + TIE_REACH].max < [x1, @ties[1][0] - TIE_REACH].min
    end

    # A ptap strip at y from x0 to short of the right side tie, its Metal1 run
    # on to the right spine. It must join the side ties' rail piece, not the
    # source line's: a tie on both pieces joins them through the substrate,
    # and the bus clamp's rc extraction then put the core's sources about
    # 290 ohm from the iovss port, against 5 to 10 ohm.
    def tie_strip(x0, y)
      x1 = @ties[1][0] - 0.5
      raise "no room for a substrate tie at y #{y.round(3)} from x #{x0.round(3)} (width #{@w})" if x1 - x0 < TIE_LEAST - 1e-6
      tie = B.device(@layout, "ptap1", { "w" => "#{(x1 - x0).round(3)}u", "l" => "#{SUPPORT_TIE_H}u" })
      B.place(@top, tie, x0, y)
      rect("Metal1", x1 - 0.3, y + 0.05, @spines[1][1], y + 0.31)
    end

    # STRAP CHECKS
    # On Metal1 the strap passes the side ties' spines, the driver and, in
    # bands, the lines' via stacks; its trig run on Metal2 from the strap to
    # the keeper passes the lines.
    def check_strap_x(pmos_x, run_end)
      c = @p[:core]
      core = [:fingers, :blocks, :l].select { |key| c.key?(key) }.map { |key| "#{key} #{c[key]}" }.join(", ")
      near = ->(a0, a1, b0, b1, space) { a0 < b1 + space - 1e-6 && b0 < a1 + space - 1e-6 }
      metal1 = [["side ties", @spines[0]], ["side ties", @spines[1]], ["driver", [pmos_x, run_end]]]
      [:drain, :source].each do |side|
        metal1 << ["#{side} line's via stack", stack_x(side)] if @p[:lines][side] == :stack
      end
      metal2 = [["drain line", @drain_line], ["source line", @source_line], ["det line", @det_line]]
      metal1.each do |what, (x0, x1)|
        next unless near.(@strap[0], @strap[1], x0, x1, M1_SPACE)
        raise "the strap at x #{@strap[0].round(3)} to #{@strap[1].round(3)} comes within #{M1_SPACE} um " \
              "of the #{what} on Metal1 (width #{@w}, core #{core})"
      end
      run = [[@strap[0], run_end].min, [@strap[1], run_end].max]
      metal2.each do |what, (x0, x1)|
        next unless near.(run[0], run[1], x0, x1, M2_SPACE)
        raise "the trig run at x #{run[0].round(3)} to #{run[1].round(3)} comes within #{M2_SPACE} um " \
              "of the #{what} on Metal2 (width #{@w}, core #{core})"
      end
    end

    # The strap runs from the driver to the gate bar through no other
    # support part and, in columns, not over the core's fingers; in bands it
    # runs up from below the support block over every band's gate contacts.
    def check_strap_path
      support = @p[:support]
      raise "support order #{support[:order].inspect} has no :driver, so nothing drives the core's gate" unless @strap_y
      s0, s1 = @strap_y
      @parts.each do |part, (p0, p1)|
        next if part == :driver || s1 <= p0 + 1e-6 || p1 <= s0 + 1e-6
        raise "the strap from the driver to the core's gate would cross the #{part}: " \
              "put :driver next to the core in support order"
      end
      bottom = @parts.values.map(&:first).min
      top = @parts.values.map(&:last).max
      c = @p[:core]
      if c[:style] == :bands
        # under the lowest tie row and, with stacks, under their Metal1
        lowest = c[:bands].map { |band| band[:y] }.min
        limit = lowest - TIE_ROW_GAP - TIE_ROW_H - M1_SPACE
        limit = [limit, STACK_Y - 0.4 - M1_SPACE].min if @p[:lines].values.include?(:stack)
        if top > limit + 1e-6
          raise "the support block reaches y #{top.round(3)}, over the bands' ties and stacks " \
                "from y #{limit.round(3)} (support y #{support[:y]})"
        end
      else
        # fingers, and gate poly on either side
        y0, y1 = @core_y
        if bottom < y1 + 0.7 + M1_SPACE - 1e-6 && y0 - 0.7 - M1_SPACE < top - 1e-6
          raise "the support block from y #{bottom.round(3)} to #{top.round(3)} overlaps the core " \
                "from y #{y0} to #{y1} (support y #{support[:y]})"
        end
        if s0 < y1 - 1e-6 && y0 < s1 - 1e-6
          raise "the strap from the driver's trig pad at y #{@trig_y.round(3)} would cross the core's fingers: " \
                "core gate #{c[:gate].inspect} must face the support block"
        end
      end
    end

    # LINES
    # Each Metal2 line from its lowest to its highest touch, then to its rail:
    # :stack, a via stack up to a tab under the lower band; :rail, Via2 where
    # the line's own Metal3 rail lies over it; :plate, up into the esd plate.
    def lines
      [[:drain, @drain_line], [:source, @source_line]].each do |side, (x0, x1)|
        how = @p[:lines].fetch(side)
        ys = @touch[side]
        case how
        when :stack
          ys += [STACK_Y + 0.4]
          stack(side)
        when :plate
          ys += [PLATE[0] + 0.5]
        when :rail
          # the line reaches into the nearest span of its rail if none lies over it
          all = m3_spans(net(side))
          raise "#{net(side)} has no Metal3 rail" if all.empty?
          spans = all.select { |s0, s1| s0 < ys.max && s1 > ys.min }
          if spans.empty?
            near = all.min_by { |s0, s1| [(s0 - ys.max).abs, (ys.min - s1).abs].min }
            ys += [near[0] > ys.max ? near[0] + 2.0 : near[1] - 2.0]
            spans = [near]
          end
          spans.each { |s0, s1| column("Via2", (x0 + x1) / 2, [s0, ys.min].max + 0.3, [s1, ys.max].min - 0.3) }
        end
        rect("Metal2", x0, ys.min, x1, ys.max)
      end
      ys = @touch[:det]
      rect("Metal2", @det_line[0], ys.min, @det_line[1], ys.max)
    end

    # a via stack from a line up to a tab under the lowest band, on the
    # lowest metal where the line's rail lies over that band
    def stack(side)
      band_y = @p[:core][:bands].map { |band| band[:y] }.min
      metal = rail_metal(net(side), band_y)
      x0, x1 = stack_x(side)
      B.via_stack(@layout, @top, x0, x1, STACK_Y, "Metal1", metal)
      rect(metal, x0, STACK_Y - 0.4, x1, band_y - 0.1)
    end

    def stack_x(side)
      side == :drain ? [@drain_line[0] + 0.6, 6.0] : [@w - 6.0, @source_line[1] + 0.8]
    end

    # the lowest metal on which the ring puts a net over height y
    def rail_metal(name, y)
      B::METALS.find do |metal|
        B::RAILS.any? { |n, metals, spans| n == name && metals.include?(metal) && spans.any? { |y0, y1| y0 <= y && y <= y1 } }
      end or raise "no #{name} rail over y #{y}"
    end

    # SIDE TIES
    # ptap strips along both sides over p[:ties], strapped to the iovss
    # rails on Metal2 where they pass under them, or only to the rail pieces
    # that p[:tie_rails] names
    def ties
      y0, y1 = @p[:ties]
      tie = B.device(@layout, "ptap1", { "w" => "#{@ties[0][1] - @ties[0][0]}u", "l" => "#{(y1 - y0).round(3)}u" })
      spans = m3_spans("iovss").select { |s0, s1| s0 < y1 && s1 > y0 }
      spans &= @p[:tie_rails] if @p[:tie_rails]
      raise "the side ties reach no iovss rail" if spans.empty?
      @ties.zip(@spines, @iovss_straps).each do |(x0, _), (s0, s1), (m0, m1)|
        B.place(@top, tie, x0, y0)
        rect("Metal1", s0, y0, s1, y1)
        spans.each do |r0, r1|
          a = [r0, y0].max + 0.3
          b = [r1, y1].min - 0.3
          rect("Metal2", m0, a, m1, b)
          B.cuts(@layout, @top, "Via1", m0 + 0.05, a + 0.05, m1 - 0.05, b - 0.05)
          B.cuts(@layout, @top, "Via2", m0 + 0.05, a + 0.05, m1 - 0.05, b - 0.05)
        end
      end
    end
  end
end
