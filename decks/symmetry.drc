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
listed = sidecar.layers
unknown = (listed || []) - Hilint::MIRRORED_LAYERS
raise Hilint::DeckError, "#{sidecar.path}: layers: #{unknown.join(', ')} not mirrored by the deck" unless unknown.empty?

findings = Hilint::Findings.new('symmetry', RULES, gds, sidecar.path)
name = names[0]
source(layout, name)
dbu = source.layout.dbu
um = ->(value) { Hilint.dbu_of(value, dbu) }
findings.cell(name, dbu)

# MIRROR AND HALF TURN
# M90 mirrors x and M0 mirrors y; twice the axis is a whole number of
# database units, which the driver has checked. The half turn is about the
# window's centre.
twice = (2 * position / dbu).round
mirror = direction == 'x' ? RBA::Trans.new(RBA::Trans::M90, twice, 0) : RBA::Trans.new(RBA::Trans::M0, 0, twice)
window_box = RBA::Box.new(um.(x0), um.(y0), um.(x1), um.(y1))
raise Hilint::DeckError, "#{sidecar.path}: window is not centred on the axis" unless window_box.transformed(mirror) == window_box
window = RBA::Region.new(window_box)
half_turn = RBA::Trans.new(RBA::Trans::R180, window_box.left + window_box.right, window_box.bottom + window_box.top)
centre = [window_box.left + window_box.right, window_box.bottom + window_box.top].map { |twice_dbu| (twice_dbu * dbu / 2).round(4) }

# A listed layer that the window misses would judge nothing, so it stops the
# deck. With no list, every layer that the window holds is judged.
shapes_of = Hilint::MIRRORED_LAYERS.to_h { |layer_name| [layer_name, input(*Hilint.layer(layer_name)).data.merged & window] }
judged = listed || Hilint::MIRRORED_LAYERS.reject { |layer_name| shapes_of[layer_name].is_empty? }
(listed || []).each do |layer_name|
  next unless shapes_of[layer_name].is_empty?

  raise Hilint::DeckError, "#{sidecar.path}: window #{[x0, y0, x1, y1].join(', ')} holds no #{layer_name} of #{name}"
end
raise Hilint::DeckError, "#{sidecar.path}: window #{[x0, y0, x1, y1].join(', ')} holds no layer of #{name} that the deck mirrors" if judged.empty?

residues = judged.to_h { |layer_name| [layer_name, (shapes_of[layer_name] ^ shapes_of[layer_name].transformed(mirror)).merged] }
turned = judged.all? { |layer_name| (shapes_of[layer_name] ^ shapes_of[layer_name].transformed(half_turn)).is_empty? }
point_symmetric = turned && residues.values.any? { |residue| !residue.is_empty? }
findings.point_symmetric(centre) if point_symmetric

Hilint::MIRRORED_LAYERS.each do |layer_name|
  rule = "sym.xor.#{layer_name}"
  if !judged.include?(layer_name)
    reason = if listed.nil?
               'no shape of this layer in the window'
             elsif shapes_of[layer_name].is_empty?
               'the sidecar does not list this layer'
             else
               'the sidecar does not list this layer, which has shapes in the window'
             end
    findings.not_applicable(rule, reason)
  elsif point_symmetric
    findings.not_applicable(rule, "the cell is point-symmetric about (#{centre.join(', ')}), not a mirror image")
  elsif residues[layer_name].is_empty?
    findings.pass(rule)
  else
    findings.add(rule, residues[layer_name])
  end
end

findings.write($report, $summary)
