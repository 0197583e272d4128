# %include hilint.rb

RULES = Hilint::MIRRORED_LAYERS.to_h do |name|
  ["sym.xor.#{name}", "#{name} inside the window equals its mirror image about the axis"]
end.freeze

sidecar = Hilint::Sidecar.new(Hilint.need($sidecar, 'sidecar'))
gds = Hilint.need($gds, 'gds')
layout = Hilint.read_layout(gds)
names = Hilint.cells(layout, $cells)
raise Hilint::DeckError, "one cell per sidecar, not #{names.join(', ')}" unless names.size == 1

direction, position = sidecar.axis
x0, y0, x1, y1 = sidecar.window
mirrored = sidecar.layers
unknown = mirrored - Hilint::MIRRORED_LAYERS
raise Hilint::DeckError, "#{sidecar.path}: layers: #{unknown.join(', ')} not mirrored by the deck" unless unknown.empty?

findings = Hilint::Findings.new('symmetry', RULES, gds, sidecar.path)
name = names[0]
source(layout, name)
dbu = source.layout.dbu
um = ->(value) { Hilint.dbu_of(value, dbu) }
findings.cell(name, dbu)

# MIRROR
# M90 mirrors x and M0 mirrors y; twice the axis is a whole number of
# database units, which the driver has checked.
twice = (2 * position / dbu).round
mirror = direction == 'x' ? RBA::Trans.new(RBA::Trans::M90, twice, 0) : RBA::Trans.new(RBA::Trans::M0, 0, twice)
window_box = RBA::Box.new(um.(x0), um.(y0), um.(x1), um.(y1))
raise Hilint::DeckError, "#{sidecar.path}: window is not centred on the axis" unless window_box.transformed(mirror) == window_box
window = RBA::Region.new(window_box)

# A window that misses a listed layer's shapes would judge nothing, so it stops
# the deck. The deck checks mirror symmetry only, not point symmetry.
shapes_of = mirrored.to_h { |layer_name| [layer_name, input(*Hilint.layer(layer_name)).data.merged & window] }
shapes_of.each do |layer_name, shapes|
  next unless shapes.is_empty?

  raise Hilint::DeckError, "#{sidecar.path}: window #{[x0, y0, x1, y1].join(', ')} holds no #{layer_name} of #{name}"
end

Hilint::MIRRORED_LAYERS.each do |layer_name|
  rule = "sym.xor.#{layer_name}"
  unless mirrored.include?(layer_name)
    findings.not_applicable(rule, 'the sidecar does not list this layer')
    next
  end
  shapes = shapes_of[layer_name]
  residue = (shapes ^ shapes.transformed(mirror)).merged
  if residue.is_empty?
    findings.pass(rule)
  else
    findings.add(rule, residue)
  end
end

findings.write($report, $summary)
