# ---------------------------------------------------------------------------
# wide_space.drc    space beside wide metal lines, on one drawn cell
# ---------------------------------------------------------------------------
# The kit's deck checks these rules as the separation of a metal from its own
# wide part, which finds nothing where two wide lines face each other. Here
# the edges of the wide part are checked against every edge of the metal.
source($gds)
report("Space beside wide metal", $report)
deep

# layer, name, [rule, wider than, run over, space] (um)
RULES = [
  [8,  "M1", [["e", 0.3, 1.0, 0.22], ["f", 10.0, 10.0, 0.6]]],
  [10, "M2", [["e", 0.39, 1.0, 0.24], ["f", 10.0, 10.0, 0.6]]],
  [30, "M3", [["e", 0.39, 1.0, 0.24], ["f", 10.0, 10.0, 0.6]]],
  [50, "M4", [["e", 0.39, 1.0, 0.24], ["f", 10.0, 10.0, 0.6]]],
  [67, "M5", [["e", 0.39, 1.0, 0.24], ["f", 10.0, 10.0, 0.6]]],
]

found = 0
RULES.each do |number, name, rules|
  metal = input(number, 0)
  rules.each do |rule, width, run, space|
    wide = metal.sized(-(width / 2).um).sized((width / 2).um)
    sides = wide.edges & metal.edges
    limits = projection_limits((run + 0.001).um, nil)
    pairs = sides.space(space.um, limits) + sides.separation(metal.edges - sides, space.um, limits)
    pairs.output("#{name}.#{rule}", "Min. space beside a line wider than #{width} um, over a run of more than #{run} um, is #{space} um")
    found += pairs.count
    puts "#{name}.#{rule}: #{pairs.count}"
  end
end
puts "wide-metal space markers: #{found}"
raise "#{found} wide-metal space markers in #{$gds}" if found > 0
