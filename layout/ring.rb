# encoding: utf-8
require "json"

module BovraRing
  DEPTH = 180.0
  PITCH = 10.0
  EDGE = 2.0
  DBU = 0.001

  LAYERS = {
    "Activ" => [1, 0], "GatPoly" => [5, 0], "Cont" => [6, 0], "pSD" => [14, 0], "NWell" => [31, 0],
    "SalBlock" => [28, 0],
    "ThickGateOx" => [44, 0],
    "Metal1" => [8, 0], "Via1" => [19, 0], "Metal2" => [10, 0], "Via2" => [29, 0],
    "Metal3" => [30, 0], "Via3" => [49, 0], "Metal4" => [50, 0], "Via4" => [66, 0],
    "Metal5" => [67, 0], "TopVia1" => [125, 0], "TopMetal1" => [126, 0],
    "TopVia2" => [133, 0], "TopMetal2" => [134, 0], "EXTBlock" => [111, 0],
    "prBoundary" => [189, 4],
  }
  PIN_PURPOSE = 2
  TEXT_PURPOSE = 25
  METALS = %w(Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2)
  CUTS = %w(Via1 Via2 Via3 Via4 TopVia1 TopVia2)

  # RING RAILS
  # net, layers, y ranges; the edge profile of the kit's sg13g2_io cells
  RAILS = [
    ["iovss", %w(Metal3 Metal4 Metal5 TopMetal1), [[7.0, 32.5], [34.5, 60.0], [126.0, 134.0]]],
    ["iovss", %w(TopMetal2), [[8.5, 31.0], [36.0, 58.5], [127.5, 132.5]]],
    ["iovdd", %w(Metal3 Metal4 Metal5 TopMetal1), [[66.0, 91.5], [93.5, 119.0]]],
    ["iovdd", %w(TopMetal2), [[67.5, 90.0], [95.0, 117.5]]],
    ["vdd", %w(Metal4), [[140.0, 155.8]]],
    ["vdd", %w(Metal5 TopMetal1), [[140.0, 158.0]]],
    ["vdd", %w(Metal3), [[160.0, 178.0]]],
    ["vss", %w(Metal3), [[140.0, 158.0]]],
    ["vss", %w(Metal4), [[162.2, 178.0]]],
    ["vss", %w(Metal5 TopMetal1), [[160.0, 178.0]]],
  ]

  # OWN TRACKS ON TOPMETAL2
  # The table is shared with bovra/railtrace.py, which traces the tracks
  # across the slice array.
  TABLE_PATH = File.join(File.dirname(__FILE__), "tracks.json")
  TABLE = begin
    JSON.parse(File.read(TABLE_PATH))
  rescue SystemCallError, JSON::ParserError => error
    raise "cannot read the track table #{TABLE_PATH}: #{error.message}"
  end
  TRACKS = TABLE.fetch("tracks").transform_values { |spans| spans.map { |span| span.map(&:to_f) } }
  TRACK_NET = Hash.new { |_, track| track }.merge(TABLE.fetch("track_net"))

  SLICE = TABLE.fetch("slice")

  # first and last slice cell of each signal track; shield is added where both groups meet
  RUNS = TABLE.fetch("runs")
  OFF_SLICE = TABLE.fetch("off_slice")

  # TRACK ORDER BY CELL
  def self.tracks_of(cell_name)
    return OFF_SLICE[cell_name].dup if OFF_SLICE.key?(cell_name)
    index = SLICE.index(cell_name) or raise "#{cell_name} is not a Bovra ring cell"
    tracks = ["esd"]
    RUNS.each do |track, (first, last)|
      tracks << track if (SLICE.index(first)..SLICE.index(last)).cover?(index)
    end
    inputs = tracks.include?("inp")
    outputs = tracks.include?("padp") || tracks.include?("outp")
    tracks << "shield" if inputs && outputs
    tracks
  end

  def self.layer(layout, name, purpose = 0)
    number, datatype = LAYERS.fetch(name)
    layout.layer(number, purpose == 0 ? datatype : purpose)
  end

  def self.box(x0, y0, x1, y1)
    RBA::Box.new((x0 / DBU).round, (y0 / DBU).round, (x1 / DBU).round, (y1 / DBU).round)
  end

  def self.region(x0, y0, x1, y1)
    RBA::Region.new(box(x0, y0, x1, y1))
  end

  def self.rect(layout, cell, name, x0, y0, x1, y1)
    cell.shapes(layer(layout, name)).insert(box(x0, y0, x1, y1))
  end

  # VIA STACKS
  # cut size, cut space, enclosure below, enclosure above
  CUT_RULES = {
    "Cont" => [0.16, 0.18, 0.07, 0.05],
    "Via1" => [0.19, 0.22, 0.05, 0.05],
    "Via2" => [0.19, 0.22, 0.05, 0.05],
    "Via3" => [0.19, 0.22, 0.05, 0.05],
    "Via4" => [0.19, 0.22, 0.05, 0.05],
    "TopVia1" => [0.42, 0.42, 0.1, 0.42],
    "TopVia2" => [0.9, 1.06, 0.5, 0.5],
  }
  # wider space in one direction for arrays beyond this many rows and columns
  ARRAY_RULES = {
    "Cont" => [4, 0.2], "Via1" => [3, 0.29], "Via2" => [3, 0.29], "Via3" => [3, 0.29], "Via4" => [3, 0.29],
  }
  MIN_WIDTH = {
    "Metal1" => 0.16, "Metal2" => 0.2, "Metal3" => 0.2, "Metal4" => 0.2, "Metal5" => 0.2,
    "TopMetal1" => 1.64, "TopMetal2" => 2.0,
  }
  # least space from a stack's landing to a rail on the same layer
  RAIL_SPACE = {
    "Metal1" => 0.6, "Metal2" => 0.6, "Metal3" => 0.6, "Metal4" => 0.6, "Metal5" => 0.6,
    "TopMetal1" => 1.64, "TopMetal2" => 2.0,
  }

  GRID = 0.005

  def self.grid(x)
    (x / GRID).round * GRID
  end

  # Cut array filling a box, centred; a box smaller than one cut still gets one.
  def self.cuts(layout, cell, cut, x0, y0, x1, y1)
    size, space, _, _ = CUT_RULES.fetch(cut)
    count = ->(length, gap) { [((length + gap) / (size + gap)).floor, 1].max }
    nx = count.(x1 - x0, space)
    ny = count.(y1 - y0, space)
    y_space = space
    limit, wide = ARRAY_RULES[cut]
    if limit && nx > limit && ny > limit
      y_space = wide
      ny = count.(y1 - y0, y_space)
    end
    # centred, on the 5 nm drawing grid
    sx = grid(x0 + ((x1 - x0) - (nx * (size + space) - space)) / 2.0)
    sy = grid(y0 + ((y1 - y0) - (ny * (size + y_space) - y_space)) / 2.0)
    shapes = cell.shapes(layer(layout, cut))
    nx.times do |i|
      ny.times do |j|
        cx = sx + i * (size + space)
        cy = sy + j * (size + y_space)
        shapes.insert(box(cx, cy, cx + size, cy + size))
      end
    end
  end

  # Cut arrays in blocks along x, `block` um long and `gap` um apart. Magic's
  # rc extraction takes one cut array as one contact, so a long array reads
  # as a single point; blocks read as contacts along the wire.
  def self.cut_blocks(layout, cell, cut, x0, y0, x1, y1, block = 5.0, gap = 1.0)
    count = [((x1 - x0 + gap) / (block + gap)).floor, 1].max
    length = (x1 - x0 - (count - 1) * gap) / count
    count.times do |i|
      bx0 = x0 + i * (length + gap)
      cuts(layout, cell, cut, bx0, y0, bx0 + length, y1)
    end
  end

  # A stack from metal `bottom` to metal `top` over x0..x1, centred on y.
  # Landings below TopMetal1 are `height` tall, TopMetal1 and TopMetal2 2 um
  # tall and at least 2 um long; with `blocks`, cuts in blocks of that length.
  # Returns the landings by layer, so the caller can clear the rails around them.
  def self.via_stack(layout, cell, x0, x1, y, bottom, top, height = 0.8, blocks: nil)
    first = METALS.index(bottom)
    last = METALS.index(top)
    landings = {}
    (first..last).each do |index|
      metal = METALS[index]
      if metal.start_with?("Top")
        grow = [(2.0 - (x1 - x0)) / 2, 0].max
        landings[metal] = box(x0 - grow, y - 1.0, x1 + grow, y + 1.0)
      else
        landings[metal] = box(x0, y - height / 2, x1, y + height / 2)
      end
      cell.shapes(layer(layout, metal)).insert(landings[metal])
    end
    (first...last).each do |index|
      cut = CUTS[index]
      _, _, below, above = CUT_RULES.fetch(cut)
      lower = landings[METALS[index]].enlarged(-(below / DBU).round, -(below / DBU).round)
      upper = landings[METALS[index + 1]].enlarged(-(above / DBU).round, -(above / DBU).round)
      inner = lower & upper
      raise "#{cut} at #{x0}, #{y} has no room inside its landings" if inner.empty?
      box = [inner.left * DBU, inner.bottom * DBU, inner.right * DBU, inner.top * DBU]
      blocks ? cut_blocks(layout, cell, cut, *box, blocks) : cuts(layout, cell, cut, *box)
    end
    landings
  end

  # Clearance around each landing on a rail layer. `extra` widens it on the
  # thin metals, where a signal's landing would otherwise couple to the rail
  # across the least space.
  def self.holes_for(landings, extra: 0.0)
    holes = Hash.new { |hash, key| hash[key] = RBA::Region.new }
    landings.each do |metal, landing|
      space = ((RAIL_SPACE.fetch(metal) + (metal.start_with?("Top") ? 0.0 : extra)) / DBU).round
      holes[metal].insert(landing.enlarged(space, space))
    end
    holes
  end

  def self.merge_holes(*sets)
    merged = Hash.new { |hash, key| hash[key] = RBA::Region.new }
    sets.each { |set| set.each { |metal, region| merged[metal] += region } }
    merged
  end

  # RAILS AND TRACKS
  # Draws the ring rails and the cell's own tracks across `width`, less the
  # holes, and labels them at the left edge. A track that starts in this
  # cell is given in `starts` with its first x; it runs from there to the
  # right edge and is labelled there. A track that ends in this cell is
  # given in `ends` with its last x; it runs from the left edge to there.
  # A rail piece that a hole splits stops the build.
  def self.draw(layout, cell, width, holes = {}, starts: {}, ends: {})
    raise "width #{width} is not a whole number of #{PITCH} um" unless (width / PITCH).round * PITCH == width
    cell.shapes(layer(layout, "prBoundary")).insert(box(0, 0, width, DEPTH))
    RAILS.each do |net, metals, spans|
      metals.each do |metal|
        spans.each do |y0, y1|
          rail = RBA::Region.new(box(0, y0, width, y1))
          if holes.key?(metal)
            half = (MIN_WIDTH.fetch(metal) / DBU / 2).ceil
            rail -= holes[metal]
            rail = rail.sized(-half).sized(half) & RBA::Region.new(box(0, y0, width, y1))
          end
          rail.merge
          raise "#{net} on #{metal} at y #{y0} is cut in #{rail.count} pieces" unless rail.count == 1
          edge = RBA::Region.new(box(0, y0, EDGE, y1)) + RBA::Region.new(box(width - EDGE, y0, width, y1))
          raise "a hole reaches the edge profile of #{net} on #{metal}" unless (edge - rail).is_empty?
          cell.shapes(layer(layout, metal)).insert(rail)
          pin(layout, cell, net, metal, rail, box(0, y0, EDGE, y1).center)
        end
      end
    end
    tracks_of(cell.name).each do |track|
      TRACKS.fetch(track).each do |y0, y1|
        full = RBA::Region.new(box(starts.fetch(track, 0), y0, ends.fetch(track, width), y1))
        cell.shapes(layer(layout, "TopMetal2")).insert(full)
        at = starts.key?(track) ? box(width - EDGE, y0, width, y1) : box(0, y0, EDGE, y1)
        pin(layout, cell, TRACK_NET[track], "TopMetal2", full, at.center)
      end
    end
  end

  # Pin shape with its text, as the kit labels ports.
  def self.pin(layout, cell, net, metal, area, at)
    cell.shapes(layer(layout, metal, PIN_PURPOSE)).insert(area)
    text = RBA::Text.new(net, RBA::Trans.new(at.x, at.y))
    cell.shapes(layer(layout, metal, TEXT_PURPOSE)).insert(text)
  end

  # CELL SET-UP
  def self.new_layout
    layout = RBA::Layout.new
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    layout
  end

  def self.device(layout, name, params)
    layout.create_cell(name, "SG13_dev", params) or raise "PCell #{name} is not in SG13_dev"
  end

  def self.place(cell, child, x, y, rotation = 0, mirror = false)
    trans = RBA::DCplxTrans.new(1.0, rotation, mirror, x, y)
    cell.insert(RBA::DCellInstArray.new(child.cell_index, trans))
  end

  # Writes the top cell alone, for arrays read from other cells' GDS.
  def self.write_top(layout, cell, path)
    options = RBA::SaveLayoutOptions.new
    options.format = "GDS2"
    options.select_cell(cell.cell_index)
    layout.write(path, options)
  end

  def self.write(layout, cell, path)
    dir = File.dirname(path)
    Dir.mkdir(dir) unless File.directory?(dir)
    options = RBA::SaveLayoutOptions.new
    options.format = "GDS2"
    layout.write(path, options)
  end
end
