# encoding: utf-8
# The kit's deck reads these rules of its main rule table (5.16, 5.17 and
# 7.2) more narrowly than the table gives them: its wide-line space checks
# are shielded and miss plain pairs of wide lines, and its LU.b passes a
# shape that any part of comes within reach of a tie. Here the checks run
# without shielding, and every part of N+Activ is judged.
#   klayout -b -r bovra/rules_standin.drc -rd input=F.gds -rd top=CELL \
#     -rd report=F.lyrdb -rd rules=sg13g2_tech_mod.json
require "json"

raise "no input" unless $input && File.file?($input)
raise "no rules file" unless $rules && File.file?($rules)
values = JSON.parse(File.read($rules)).fetch("drc_rules")
value = ->(key) { Float(values.fetch(key)) }

source($input, $top)
report("bovra stand-in rules", $report)
flat
verbose(false)

# WIDE-LINE SPACE
[["M1", 8, "M1"], ["M2", 10, "Mn"], ["M3", 30, "Mn"], ["M4", 50, "Mn"], ["M5", 67, "Mn"]].each do |name, number, key|
  metal = input(number, 0)
  space = value.("#{key}_e")
  width = value.("#{key}_e_w")
  run = value.("#{key}_e_cr")
  wide = metal.sized(-width / 2).sized(width / 2)
  found = metal.sep(wide, space, projection_limits(run + 0.001, nil), transparent)
  found.polygons.merged.output("#{name}.e", "space #{space} um beside a line wider than #{width} um, run over #{run} um")
end

# LATCH-UP
activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
pwell = extent.not(input(31, 0)).not(input(46, 21))
ptap = activ.and(psd).and(pwell)
nactiv = activ.not(psd.join(nsd_block)).and(pwell)
reach = value.("LU_b")
# the deck's approach to a circle: octagons grown in 0.5 um steps
steps = (reach / 0.5).ceil
grown = ptap
steps.times { grown = grown.sized(0.5, octagon_limit) }
nactiv.not(grown).output("LU.b", "N+Activ in PWell over #{reach} um from a pSD-PWell tie")

puts "bovra stand-in rules ended"
