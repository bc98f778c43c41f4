# Space rules Mn.e and Mn.f of the kit (Metal1 to Metal5): the least space
# beside a line wider than a width, over a parallel run longer than a length.
# Takes the space on each metal's merged shapes, notches included, and keeps
# the pairs that touch a part at least as wide as the rule's width, so that two
# wide lines facing each other count. Rule values come from the kit's own
# rule table. Prints one line per rule: "RULE COUNT" and, per pair, "at X Y".
#   klayout -b -r layout/wide_space.drc -rd gds=FILE -rd rules=JSON

require "json"
source($gds)
flat
rules = JSON.parse(File.read($rules))["drc_rules"]
metals = [["M1", 8, "M1"], ["M2", 10, "Mn"], ["M3", 30, "Mn"], ["M4", 50, "Mn"], ["M5", 67, "Mn"]]
metals.each do |name, layer, key|
  metal = input(layer, 0).merged
  ["e", "f"].each do |rule|
    space = rules["#{key}_#{rule}"].to_f
    half = rules["#{key}_#{rule}_w"].to_f / 2
    run = rules["#{key}_#{rule}_cr"].to_f
    wide = metal.sized(-half.um).sized(half.um)
    pairs = metal.space(space.um, projection_limits((run + 0.001).um, nil), transparent)
    hits = pairs.polygons.interacting(wide.sized(0.001.um))
    puts "#{name}.#{rule} #{hits.count}"
    hits.each { |p| c = p.bbox.center; puts "  at #{c.x.round(3)} #{c.y.round(3)}" }
  end
end
