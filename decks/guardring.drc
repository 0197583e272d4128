require 'logger'

# %include hilint.rb

RULES = {
  'ring.ptap.closed' => 'the ptap ring is one loop around the NMOS, or a solid tap region',
  'ring.ntap.closed' => 'the ntap ring is one loop around the PMOS, or a solid tap region',
  'ring.ptap.width' => 'ptap ring at least its minimum width and covering its stated edges',
  'ring.ntap.width' => 'ntap ring at least its minimum width and covering its stated edges',
  'ring.ptap.space' => 'ptap ring at the stated spacing from device diffusion',
  'ring.ntap.space' => 'ntap ring at the stated spacing from device diffusion',
  'ring.ptap.tap' => 'every part of the ptap ring is a ptap by the kit LVS derivation',
  'ring.ntap.tap' => 'every part of the ntap ring is an ntap by the kit LVS derivation',
  'ring.ptap.contact' => 'the ptap ring has a contact under the VSS rail metal',
  'ring.ntap.contact' => 'the ntap ring has a contact under the VDD rail metal',
  'ring.device.enclosed' => 'every MOS gate lies inside the ring of its type'
}.freeze

spec = Hilint::Spec.new(Hilint.need($spec, 'spec'))
gds = Hilint.need($gds, 'gds')
raise Hilint::DeckError, 'PDK_ROOT is not set; the ring deck reads the kit LVS rule decks there' if ENV['PDK_ROOT'].to_s.empty?
layout = Hilint.read_layout(gds)
names = Hilint.cells(layout, $cells)

grid = spec['grid']
rail_width = spec['rails.width']
rail_y = { 'ptap' => spec['rails.vss_y'], 'ntap' => spec['rails.vdd_y'] }
nwell_edge = spec['nwell.lower_edge_y']
rings = spec.key?('rings') ? spec['rings'] : nil
NO_RING = 'the spec states no guard ring, so there is no width or spacing to hold it to'

findings = Hilint::Findings.new('guardring', RULES, gds, spec.path)

# KIT DERIVATIONS
# The kit's own layer and tap derivations, read where the kit installs them.
# Reading the kit's layer list costs about a second a run, so the derivations
# run once over every cell in its own slot. They assign constants, so warnings
# are off while they run.
slot_top, slots = Hilint.slots(layout, names)
logger = Logger.new(File::NULL)
source(layout, slot_top)
flat
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/custom_classes.lvs
$VERBOSE = nil
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/tap_derivations.lvs
$VERBOSE = false
derived = {
  'ptap' => ptap_all, 'ntap' => ntap, 'ntap1' => ntap1_tie, 'ngate' => ngate, 'pgate' => pgate,
  'activ' => activ, 'cont' => cont_drw, 'metal1' => metal1_con, 'gate' => tgate, 'diode' => recog_diode
}.transform_values { |kit_layer| kit_layer.data.merged }

names.each do |name|
  source(layout, name)
  dbu = source.layout.dbu
  um = ->(value) { Hilint.dbu_of(value, dbu) }
  findings.cell(name, dbu)
  step = um.(grid)
  cell_box = source.cell_obj.bbox
  outline = input(*spec['outline_layer']).data
  frame = Hilint.frame(outline, cell_box)
  own = derived.transform_values { |region| Hilint.in_slot(region, slots[name]) }
  kit_tap = { 'ptap' => own['ptap'], 'ntap' => own['ntap'] + own['ntap1'] }
  diffusion = own['activ']
  contacts = own['cont']
  metal = own['metal1']
  all_gates = own['gate']

  # RING AND DEVICE DIFFUSION
  # Device diffusion is Activ that holds a transistor gate (one with source or
  # drain diffusion beside it that is no tap), Activ under the kit's diode
  # recognition layer, and an island with no tap in it (a diode that the kit
  # does not recognise). Every other Activ is a ring, unless it lies in the
  # hole of another ring (a well tie inside the ring). Poly over a ring makes
  # no transistor, so that ring stays a ring and fails ring.*.tap, as does a
  # loop with no tap in it. Where device diffusion runs into a ring, the tap
  # part of the piece is still a loop, and it is the ring, so the join fails
  # ring.*.space. The NWell edge of the spec splits the cell into the ptap and
  # the ntap half.
  all_taps = kit_tap['ptap'] + kit_tap['ntap']
  transistor_gates = all_gates.interacting(diffusion - all_gates - all_taps)
  gates = { 'ptap' => own['ngate'] & transistor_gates, 'ntap' => own['pgate'] & transistor_gates }
  holding, free = diffusion.split_interacting(transistor_gates)
  free = free.not_overlapping(own['diode'])
  joined_loops = (holding & all_taps).merged.with_holes(1, nil)
  candidates = free.overlapping(all_taps) | free.with_holes(1, nil) | joined_loops
  candidates -= candidates.inside(candidates.holes)
  devices = diffusion - candidates
  edge = um.(nwell_edge)
  low = cell_box.bottom - step
  high = cell_box.top + step
  halves = {
    'ptap' => Hilint.box_region(cell_box.left - step, low, cell_box.right + step, edge),
    'ntap' => Hilint.box_region(cell_box.left - step, edge, cell_box.right + step, high)
  }

  ring_of = {}
  %w[ptap ntap].each do |kind|
    ring = ring_of[kind] = (candidates & halves[kind]).merged
    spans = rings && rings[kind]
    band = if spans
             ends = (spans['outer_y'] + spans['inner_y']).map { |value| um.(value) }
             Hilint.box_region(0, ends.min, frame.width, ends.max)
           end

    # CLOSED
    pieces = ring.each.to_a
    closed = "ring.#{kind}.closed"
    if pieces.empty?
      findings.add(closed, halves[kind] & RBA::Region.new(frame))
    elsif pieces.size > 1
      findings.add(closed, pieces)
    elsif pieces[0].holes.positive?
      findings.pass(closed)
    else
      # a solid tap region only where there is no device of its type to enclose
      across = band ? (band - ring).is_empty? : pieces[0].bbox.left <= 0 && pieces[0].bbox.right >= frame.width
      if gates[kind].is_empty? && across
        findings.pass(closed)
      else
        # mark the mouth of the gap where the ring's envelope is open
        envelope = RBA::Region.new(pieces[0].bbox)
        rim = envelope - envelope.sized(-step)
        mouths = (rim - ring).merged
        findings.add(closed, mouths.is_empty? ? pieces : mouths)
      end
    end

    # A half with no ring is reported once, by ring.*.closed.
    if ring.is_empty?
      reason = "no #{kind} ring was found, which ring.#{kind}.closed reports"
      %w[tap contact width space].each do |rule|
        findings.not_applicable("ring.#{kind}.#{rule}", spans.nil? && %w[width space].include?(rule) ? NO_RING : reason)
      end
      next
    end

    # TAP
    not_tap = (ring - kit_tap[kind]).merged
    if not_tap.is_empty?
      findings.pass("ring.#{kind}.tap")
    else
      findings.add("ring.#{kind}.tap", not_tap)
    end

    # CONTACT
    y = um.(rail_y[kind])
    half = um.(rail_width) / 2
    rail_metal = metal.interacting(Hilint.box_region(0, y - half, frame.width, y + half))
    tied = contacts.inside(ring).inside(rail_metal)
    loose = ring.not_interacting(tied)
    if loose.is_empty?
      findings.pass("ring.#{kind}.contact")
    else
      findings.add("ring.#{kind}.contact", loose)
    end

    # WIDTH AND SPACE
    if spans.nil?
      findings.not_applicable("ring.#{kind}.width", NO_RING)
      findings.not_applicable("ring.#{kind}.space", NO_RING)
      next
    end
    narrow = ring.width_check(um.(spans['min_width']), false, RBA::Region::Projection).polygons.merged
    uncovered = RBA::Region.new
    [spans['outer_y'], spans['inner_y']].each do |bottom, top|
      uncovered += Hilint.box_region(0, um.(bottom), frame.width, um.(top)) - ring
    end
    thin = (narrow + uncovered).merged
    if thin.is_empty?
      findings.pass("ring.#{kind}.width")
    else
      findings.add("ring.#{kind}.width", thin)
    end

    close = ring.separation_check(devices, um.(spans['space']))
    if close.is_empty?
      findings.pass("ring.#{kind}.space")
    else
      findings.add("ring.#{kind}.space", close)
    end
  end

  # ENCLOSED
  # The holes are taken of the Activ that holds the ring, so a device joined to
  # the ring is not inside them.
  stray = RBA::Region.new
  gates.each { |kind, kind_gates| stray += kind_gates.not_inside(diffusion.overlapping(ring_of[kind]).holes) }
  if stray.is_empty?
    findings.pass('ring.device.enclosed')
  else
    findings.add('ring.device.enclosed', stray.merged)
  end
end

findings.write($report, $summary)
