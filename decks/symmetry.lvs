require 'logger'

# %include hilint.rb

PARAMETERS = %w[W L Nx stripes].freeze
RULES = {
  'sym.device.W' => 'paired devices have the same width (MOS W, HBT emitter width)',
  'sym.device.L' => 'paired devices have the same length (MOS L, HBT emitter length)',
  'sym.device.Nx' => 'paired HBTs have the same emitter count',
  'sym.device.stripes' => 'paired devices have the same number of parallel stripes',
  'sym.follower.W' => 'a follower has the width of the core device it drives',
  'sym.follower.L' => 'a follower has the length of the core device it drives',
  'sym.follower.Nx' => 'a follower has the emitter count of the core device it drives',
  'sym.follower.stripes' => 'a follower has the stripe count of the core device it drives',
  'sym.net.length' => 'paired nets have routed lengths within the tolerance'
}.freeze
SAME = 1e-4 # um, a tenth of a database unit

sidecar = Hilint::Sidecar.new(Hilint.need($sidecar, 'sidecar'))
gds = Hilint.need($gds, 'gds')
schematic_path = Hilint.need($schematic, 'schematic')
raise Hilint::DeckError, "#{schematic_path}: no such schematic" unless File.file?(schematic_path)
raise Hilint::DeckError, 'PDK_ROOT is not set; the symmetry deck reads the kit LVS rule decks there' if ENV['PDK_ROOT'].to_s.empty?
layout = Hilint.read_layout(gds)
names = Hilint.cells(layout, $cells)
raise Hilint::DeckError, "one cell per sidecar, not #{names.join(', ')}" unless names.size == 1

name = names[0]
tolerance_um, tolerance_percent = sidecar.tolerance
findings = Hilint::Findings.new('symmetry', RULES, gds, sidecar.path)

# KIT EXTRACTION
# The kit's own derivations, connections and device extraction, read where
# the kit installs them. Its run script sets the resistor switches, so they
# take the kit's defaults here. The rule decks assign constants, so warnings
# are off while they run.
logger = Logger.new(File::NULL)
source(layout, name)
dbu = source.layout.dbu
findings.cell(name, dbu)
flat
SERIES_RES = true
PARALLEL_RES = true
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/custom_classes.lvs
$VERBOSE = nil
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/mos_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/rfmos_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/bjt_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/diode_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/res_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/cap_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/esd_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/ind_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/tap_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/devices_connections.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/mos_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/rfmos_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/bjt_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/diode_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/cap_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/esd_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/ind_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/tap_extraction.lvs

# PIN LABELS AND JOINED NETS
# The kit's SRAM cells label their nets on the pin purpose only, which the
# kit's deck does not read, so those labels name nets here too. Nets that the
# level above joins are joined by name, also as global names with a trailing
# "!" (VDD! in the SRAM cells). Both must come before the model mapping below,
# which extracts the netlist.
[[metal1_con, 8], [metal2_con, 10], [metal3_con, 30], [metal4_con, 50], [metal5_con, 67],
 [topmetal1_con, 126], [topmetal2_con, 134]].each { |conductor, number| connect(conductor, labels(number, 2)) }
sidecar.joined.each do |net_name|
  connect_implicit(net_name)
  connect_implicit("#{net_name}!")
end

# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/rfmos_model_mapping.lvs
$VERBOSE = false

routing = {
  'Metal1' => metal1_con, 'Metal2' => metal2_con, 'Metal3' => metal3_con, 'Metal4' => metal4_con,
  'Metal5' => metal5_con, 'TopMetal1' => topmetal1_con, 'TopMetal2' => topmetal2_con
}.transform_values(&:data)

# SCHEMATIC
# Sidecar names are instance paths through the schematic's hierarchy
# (XSHORT.Q1, XSHORT.MID). KLayout's flattened names drop the X and the element
# letter, so Q1 and R1 inside XSHORT both become SHORT.1, and a port net takes
# its parent's name: each path is resolved before the schematic is flattened.
schematic(schematic_path, RBA::NetlistSpiceReader.new(CustomReader.new))
top_name = sidecar.subcircuit || name
circuit = schematic.circuit_by_name(top_name.upcase) || schematic.circuit_by_name(top_name)
raise Hilint::DeckError, "#{schematic_path}: no subcircuit #{top_name}" unless circuit

def kind_of(device)
  device_class = device.device_class
  return 'M' if device_class.is_a?(RBA::DeviceClassMOS3Transistor) || device_class.is_a?(RBA::DeviceClassMOS4Transistor)
  return 'Q' if device_class.is_a?(RBA::DeviceClassBJT3Transistor) || device_class.is_a?(RBA::DeviceClassBJT4Transistor)

  nil
end

def nets_of(device)
  device.device_class.terminal_definitions.map { |terminal| device.net_for_terminal(terminal.id)&.expanded_name.to_s }.sort
end

# The subcircuit instances along a path, from the top circuit down.
descend = lambda do |path, segments|
  chain = []
  here = circuit
  segments.each do |segment|
    wanted = segment.upcase.delete_prefix('X')
    found = here.each_subcircuit.select { |instance| instance.name.to_s.upcase == wanted }
    raise Hilint::DeckError, "#{sidecar.path}: #{path}: no instance #{segment} in #{here.name}" unless found.size == 1

    chain << found[0]
    here = found[0].circuit_ref
  end
  [chain, here]
end

flat_device = lambda do |path|
  segments = path.upcase.split('.')
  chain, here = descend.(path, segments[0..-2])
  kind = segments[-1][0]
  local = segments[-1][1..]
  found = here.each_device.select { |device| device.name.to_s.upcase == local && kind_of(device) == kind }
  raise Hilint::DeckError, "#{sidecar.path}: #{path} names no device of #{schematic_path}" if found.empty?
  raise Hilint::DeckError, "#{sidecar.path}: #{path} names #{found.size} devices of #{schematic_path}" if found.size > 1

  [(chain.map(&:name) + [found[0].name]).join('.').upcase, found[0].device_class.name]
end

flat_net = lambda do |path|
  segments = path.upcase.split('.')
  chain, here = descend.(path, segments[0..-2])
  net = here.net_by_name(segments[-1]) || here.each_net.find { |candidate| candidate.name.to_s.upcase == segments[-1] }
  raise Hilint::DeckError, "#{sidecar.path}: net #{path} is not in #{schematic_path}" unless net

  while !chain.empty? && net.pin_count.positive?
    pin = net.each_pin.first.pin
    net = chain.pop.net_for_pin(pin.id)
    raise Hilint::DeckError, "#{sidecar.path}: net #{path} leaves its subcircuit through an open pin" unless net
  end
  (chain.map(&:name) + [net.name]).join('.').upcase
end

device_names = (sidecar.pairs('devices') + sidecar.pairs('followers')).flatten.uniq
flat_names = device_names.to_h { |device_name| [device_name, flat_device.(device_name)] }
net_names = sidecar.pairs('nets').flatten.uniq.to_h { |net_name| [net_name, flat_net.(net_name)] }

loop do
  called = circuit.each_subcircuit.map(&:circuit_ref).uniq
  break if called.empty?

  called.each { |callee| schematic.flatten_circuit(callee) }
end

# A schematic that holds a whole macro (the kit's SRAM CDL) keeps only the
# checked circuit, because the rest has no layout to match.
schematic.each_circuit_top_down.reject { |each| each.name == circuit.name }.each { |other| schematic.remove(other) }

# EMITTERS
# The kit's extractor reads one emitter's width and length for an HBT and
# counts only emitters that pass its size filter, so every emitter window
# inside each HBT is read from the layout here, before any filter.
EMITTER_WINDOWS = { 'npn13g2' => npn13G2_e_, 'npn13g2l' => npn13G2l_e_, 'npn13g2v' => npn13G2v_e_ }.freeze

# The device's own abstract and every abstract joined to it, placed in the
# top cell, give the marker.
def device_box(l2n, device)
  internal = l2n.internal_layout
  placed = [[device.device_abstract, RBA::DCplxTrans.new]]
  device.each_combined_abstract { |ref| placed << [ref.device_abstract, ref.trans] }
  box = RBA::DBox.new
  placed.each do |abstract, trans|
    box += internal.cell(abstract.cell_index).dbbox.transformed(device.trans * trans)
  end
  RBA::Polygon.new(box.to_itype(internal.dbu))
end

emitters = {}
netlist.each_circuit do |each|
  each.each_device do |device|
    windows = EMITTER_WINDOWS[device.device_class.name.downcase]
    next unless windows

    inside = windows.data.interacting(RBA::Region.new(device_box(lvs_data, device)))
    emitters[device.id] = inside.each.map { |window| [window.bbox.width * dbu, window.bbox.height * dbu] }.sort
  end
end

# STRIPES
# Parallel MOS and HBT stripes are joined whatever their parameters, and each
# stripe's own values are kept for the pair rules: W and L of a MOS stripe,
# the width and length of each emitter of an HBT (as the kit reads them,
# across x and along y) and its Nx. KLayout's own combiners join MOS stripes
# only at equal L and the kit's join HBTs only at equal we, le and Nx, which
# would leave a one-sided change unpaired.
module Stripes
  def self.value(device, parameter)
    device.device_class.has_parameter?(parameter) ? device.parameter(parameter) : nil
  end

  def self.values(device, kind, emitters)
    return { 'W' => [value(device, 'W')].compact, 'L' => [value(device, 'L')].compact } if kind == 'M'

    nx = value(device, 'Nx')
    drawn = emitters && emitters[device.id]
    if drawn.nil? && nx && value(device, 'we') && value(device, 'le')
      drawn = Array.new(nx.round) { [value(device, 'we'), value(device, 'le')] }
    end
    { 'W' => (drawn || []).map(&:first), 'L' => (drawn || []).map(&:last), 'Nx' => nx }
  end
end

class StripeJoiner < RBA::GenericDeviceCombiner
  def setup(kind, record, emitters)
    @kind = kind
    @record = record
    @emitters = emitters
    self
  end

  def combine_devices(first, second)
    return false unless parallel?(first, second)

    @record[first.id] = stripes(first) + stripes(second)
    @record.delete(second.id)
    second.device_class.terminal_definitions.each { |terminal| second.disconnect_terminal(terminal.id) }
    true
  end

  private

  def stripes(device)
    @record[device.id] || [Stripes.values(device, @kind, @emitters)]
  end

  def net(device, terminal)
    device.net_for_terminal(device.device_class.terminal_id(terminal))&.expanded_name
  end

  def parallel?(first, second)
    if @kind == 'M'
      same = %w[G B].all? { |terminal| net(first, terminal) == net(second, terminal) }
      ends = [net(first, 'S'), net(first, 'D')].sort == [net(second, 'S'), net(second, 'D')].sort
      same && ends
    else
      first.device_class.terminal_definitions.all? { |terminal| net(first, terminal.name) == net(second, terminal.name) }
    end
  end
end

# The deck pairs by connectivity alone: a compare that takes every pair of
# devices of one class as equal.
class AnyParameters < RBA::GenericDeviceParameterCompare
  def equal(_first, _second)
    true
  end

  def less(_first, _second)
    false
  end
end

stripes = { netlist => {}, schematic => {} }
emitters_of = { netlist => emitters, schematic => nil }
[netlist, schematic].each do |which|
  seen = {}
  which.each_circuit do |each|
    each.each_device do |device|
      kind = kind_of(device)
      next unless kind && !seen.key?(device.device_class.name)

      seen[device.device_class.name] = true
      device.device_class.combiner = StripeJoiner.new.setup(kind, stripes[which], emitters_of[which])
    end
  end
  which.each_device_class { |device_class| device_class.equal_parameters = AnyParameters.new }
end

as_read = {}
circuit.each_device { |device| as_read[[device.expanded_name.upcase, device.device_class.name]] = nets_of(device) }
# Simplifying purges a circuit that is left empty, so the schematic's top is
# looked up again by name.
top_circuit = circuit.name
netlist.simplify
schematic.simplify
circuit = schematic.circuit_by_name(top_circuit)
same_circuits(name, top_circuit) unless name.casecmp?(top_circuit)

# The kit's SRAM cells split one wire into two nets with a metal resistor
# marker in the layout and an lvsres in the schematic.
lvsres = nil
schematic.each_device_class { |device_class| lvsres = device_class.name if device_class.name.casecmp?('lvsres') }
if lvsres
  %w[res_metal1 res_metal2 res_metal3 res_metal4 res_metal5 res_topmetal1 res_topmetal2].each do |metal_class|
    same_device_classes(metal_class, lvsres) if netlist.device_class_by_name(metal_class)
  end
end
matched = compare
xref = lvs_data.xref

# COMPARE
# A connectivity difference stops the deck, with the first mismatches in the
# message, and no pair is judged through it. Nets that matched only with a
# warning are listed, because an unlabelled symmetric circuit can match with
# its sides swapped.
warned = []
failures = []
xref.each_circuit_pair do |pair|
  xref.each_net_pair(pair) do |net_pair|
    names = [net_pair.first&.expanded_name || '-', net_pair.second&.expanded_name || '-']
    case net_pair.status
    when RBA::NetlistCrossReference::MatchWithWarning then warned << "layout #{names[0]} = schematic #{names[1]}"
    when RBA::NetlistCrossReference::Mismatch, RBA::NetlistCrossReference::NoMatch
      failures << "net layout #{names[0]} / schematic #{names[1]}"
    end
  end
  xref.each_device_pair(pair) do |device_pair|
    next if [RBA::NetlistCrossReference::Match, RBA::NetlistCrossReference::MatchWithWarning].include?(device_pair.status)

    names = [device_pair.first, device_pair.second].map { |device| device ? "#{device.device_class.name} #{device.expanded_name}" : '-' }
    failures << "device layout #{names[0]} / schematic #{names[1]}"
  end
end
unless matched
  first = failures.sort_by { |text| text.start_with?('device') ? 0 : 1 }.first(4).join('; ')
  raise Hilint::DeckError, "the layout and #{File.basename(schematic_path)} do not match in connectivity: #{first.empty? ? 'no mismatch listed' : first}"
end
puts "symmetry: the layout and #{File.basename(schematic_path)} match"
warned.each { |text| findings.note("net matched with a warning: #{text}") }

# A device that parallel joining folded into another is found again by its
# class and nets.
resolve = lambda do |device_name|
  key = flat_names.fetch(device_name)
  raise Hilint::DeckError, "device #{device_name} is not in the flattened #{schematic_path}" unless as_read.key?(key)

  found = circuit.each_device.select { |device| [device.expanded_name.upcase, device.device_class.name] == key }
  if found.empty?
    found = circuit.each_device.select { |device| device.device_class.name == key[1] && nets_of(device) == as_read[key] }
  end
  raise Hilint::DeckError, "device #{device_name} is not found again once parallel devices are joined" unless found.size == 1

  other = xref.other_device_for(found[0])
  raise Hilint::DeckError, "device #{device_name} has no layout device in the cross reference" unless other
  [found[0], other]
end

net_of = lambda do |net_name|
  flat = net_names.fetch(net_name)
  net = circuit.net_by_name(flat) || circuit.each_net.find { |candidate| candidate.expanded_name.upcase == flat }
  raise Hilint::DeckError, "#{sidecar.path}: net #{net_name} is not in #{schematic_path}" unless net

  other = xref.other_net_for(net)
  raise Hilint::DeckError, "net #{net_name} has no layout net in the cross reference" unless other
  [net, other]
end

# DEVICE PARAMETERS
# Nx is the kit's emitter count summed over stripes. W and L are judged stripe
# by stripe: the sorted values of one device against its partner's, one by
# one where both have as many stripes (or emitters), and as sets of values
# where they do not, since Nx and stripes already judge the count. A MOS W is
# also judged as its sum over stripes, and only that where the counts differ.
Figure = Struct.new(:each, :total)

def stripe_values(device, stripes, kind, emitters)
  stripes[device.id] || [Stripes.values(device, kind, emitters)]
end

def parameter(device, name, stripes, emitters)
  kind = kind_of(device)
  values = stripe_values(device, stripes, kind, emitters)
  return values.size if name == 'stripes'

  each = values.map { |stripe| stripe[name] }
  return nil if each.empty? || each.any? { |value| value.nil? || value == [] }
  return each.sum if name == 'Nx'

  each = each.flatten.map { |value| value.round(6) }.sort
  Figure.new(each, name == 'W' && kind == 'M' ? each.sum.round(6) : nil)
end

def text_of(value)
  return value.to_s if value.is_a?(Integer)
  return value.round(4).to_s unless value.is_a?(Figure)

  listed = value.each.map { |each| each.round(4).to_s }
  alike = listed.uniq.size == 1
  return alike ? listed[0] : listed.join('/') unless value.total

  alike ? value.total.round(4).to_s : "#{value.total.round(4)} (#{listed.join('/')})"
end

def unequal(first, second)
  (first - second).abs > SAME
end

def differ(first, second)
  return unequal(first, second) unless first.is_a?(Figure)
  return true if first.total && unequal(first.total, second.total)

  if first.each.size == second.each.size
    first.each.zip(second.each).any? { |a, b| unequal(a, b) }
  elsif first.total
    false
  else
    distinct = ->(list) { list.chunk_while { |a, b| !unequal(a, b) }.map(&:first) }
    first_set, second_set = distinct.(first.each), distinct.(second.each)
    first_set.size != second_set.size || first_set.zip(second_set).any? { |a, b| unequal(a, b) }
  end
end

direction, position = sidecar.axis
side_of = lambda do |box|
  centre = direction == 'x' ? box.center.x * dbu : box.center.y * dbu
  return 'on the axis' if (centre - position).abs <= SAME

  if direction == 'x'
    centre < position ? 'left' : 'right'
  else
    centre < position ? 'below' : 'above'
  end
end

layout_stripes = stripes[netlist]
judged = Hash.new(false)
compare_pair = lambda do |group, first_name, second_name|
  first_schematic, first = resolve.(first_name)
  second_schematic, second = resolve.(second_name)
  raise Hilint::DeckError, "#{first_name} and #{second_name} are one device after parallel devices are joined" if first_schematic.id == second_schematic.id
  unless first.device_class.name.casecmp?(second.device_class.name)
    raise Hilint::DeckError, "#{first_name} is #{first.device_class.name} and #{second_name} is #{second.device_class.name}"
  end

  boxes = [first, second].map { |device| device_box(lvs_data, device) }
  sides = boxes.map { |box| side_of.(box.bbox) }
  PARAMETERS.each do |parameter_name|
    rule = "sym.#{group}.#{parameter_name}"
    values = [first, second].map { |device| parameter(device, parameter_name, layout_stripes, emitters) }
    next if values.any?(&:nil?)

    judged[rule] = true
    findings.measured(rule, "#{first_name} #{text_of(values[0])} (#{sides[0]}), #{second_name} #{text_of(values[1])} (#{sides[1]})")
    next unless differ(values[0], values[1])

    findings.add(rule, boxes)
  end
end

sidecar.pairs('devices').each { |first, second| compare_pair.('device', first, second) }

sidecar.pairs('followers').each do |follower, core|
  follower_device, = resolve.(follower)
  core_device, = resolve.(core)
  output = kind_of(follower_device) == 'Q' ? %w[E] : %w[S D]
  input = kind_of(core_device) == 'Q' ? 'B' : 'G'
  driven = core_device.net_for_terminal(core_device.device_class.terminal_id(input))
  drives = output.map { |terminal| follower_device.net_for_terminal(follower_device.device_class.terminal_id(terminal)) }
  unless driven && drives.any? { |net| net && net.expanded_name == driven.expanded_name }
    raise Hilint::DeckError, "follower #{follower} does not drive #{core} in #{schematic_path}"
  end

  compare_pair.('follower', follower, core)
end

# NET LENGTH
# A point's wire width is the side of the largest square that holds it inside
# the net's shapes on one layer, and a net's length is its area over that
# width, summed. A straight wire reads its length, a corner, junction or pad
# counts once at its own width, and a notch or a cut into many shapes moves
# the length by no more than its own size. The widths tried are the chords of
# the merged shapes across x and across y, and opening the shapes with a
# square of one width shows where that width fits. The shapes are scaled by 4
# first, so that a square half a database unit narrower than the width still
# erodes by a whole unit.
def chords(region)
  widths = []
  [RBA::Trans::R0, RBA::Trans::R90].each do |rotation|
    region.transformed(rotation).each do |polygon|
      edges = polygon.each_edge.reject { |edge| edge.dy.zero? }
      levels = edges.flat_map { |edge| [edge.p1.y, edge.p2.y] }.uniq.sort
      levels.each_cons(2) do |low, high|
        middle = (low + high) / 2.0
        crossing = edges.select { |edge| [edge.p1.y, edge.p2.y].min < middle && [edge.p1.y, edge.p2.y].max > middle }
        xs = crossing.map { |edge| edge.p1.x + (middle - edge.p1.y) * edge.dx.to_f / edge.dy }.sort
        xs.each_slice(2) { |left, right| widths << (right - left).round if right && right > left }
      end
    end
  end
  widths.uniq.sort.reverse
end

def wire_length(region)
  return 0.0 if region.is_empty?

  scaled = region.transformed(RBA::ICplxTrans.new(4.0))
  widths = chords(region)
  length = 0.0
  covered = RBA::Region.new
  widths.each do |width|
    opened = scaled.sized(1 - 2 * width).sized(2 * width - 1)
    length += (opened - covered).area.to_f / (16.0 * width)
    covered = opened
  end
  length + (scaled - covered).area.to_f / (16.0 * widths.last)
end

net_length = lambda do |layout_net|
  lengths = routing.transform_values { |layer| wire_length(lvs_data.shapes_of_net(layout_net, layer, true).merged) * dbu }
  box = RBA::Box.new
  routing.each_value { |layer| box += lvs_data.shapes_of_net(layout_net, layer, true).bbox }
  [lengths.values.sum, box]
end

sidecar.pairs('nets').each do |first_name, second_name|
  (_, first), (_, second) = [first_name, second_name].map { |net_name| net_of.(net_name) }
  (first_length, first_box), (second_length, second_box) = [first, second].map { |net| net_length.(net) }
  [[first_name, first_length], [second_name, second_length]].each do |net_name, length|
    raise Hilint::DeckError, "net #{net_name} has no shape on a routing layer" unless length.positive?
  end

  judged['sym.net.length'] = true
  difference = (first_length - second_length).abs
  percent = 100.0 * difference / [first_length, second_length].min
  findings.measured('sym.net.length', format('%s %.3f um, %s %.3f um, %.3f um or %.2f %% apart',
                                             first_name, first_length, second_name, second_length, difference, percent))
  next unless difference > tolerance_um + SAME && percent > tolerance_percent

  findings.add('sym.net.length', [first_box, second_box].map { |box| RBA::Polygon.new(box) })
end

# RULES WITH NOTHING TO JUDGE
RULES.each_key do |rule|
  if judged[rule]
    findings.pass(rule)
  elsif rule == 'sym.net.length'
    findings.not_applicable(rule, 'the sidecar pairs no nets')
  elsif rule.end_with?('.Nx')
    findings.not_applicable(rule, rule.start_with?('sym.device') ? 'no paired device is an HBT' : 'no follower is an HBT')
  else
    findings.not_applicable(rule, "the sidecar #{rule.start_with?('sym.device') ? 'pairs no devices' : 'names no followers'}")
  end
end

findings.write($report, $summary)
