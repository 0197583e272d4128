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
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/rfmos_model_mapping.lvs
$VERBOSE = false
routing = {
  'Metal1' => metal1_con, 'Metal2' => metal2_con, 'Metal3' => metal3_con, 'Metal4' => metal4_con,
  'Metal5' => metal5_con, 'TopMetal1' => topmetal1_con, 'TopMetal2' => topmetal2_con
}.transform_values(&:data)

# SCHEMATIC
schematic(schematic_path, RBA::NetlistSpiceReader.new(CustomReader.new))
circuit = schematic.circuit_by_name(name.upcase) || schematic.circuit_by_name(name)
raise Hilint::DeckError, "#{schematic_path}: no subcircuit #{name}" unless circuit

def kind_of(device)
  device_class = device.device_class
  return 'M' if device_class.is_a?(RBA::DeviceClassMOS3Transistor) || device_class.is_a?(RBA::DeviceClassMOS4Transistor)
  return 'Q' if device_class.is_a?(RBA::DeviceClassBJT3Transistor) || device_class.is_a?(RBA::DeviceClassBJT4Transistor)

  nil
end

def nets_of(device)
  device.device_class.terminal_definitions.map { |terminal| device.net_for_terminal(terminal.id)&.expanded_name.to_s }.sort
end

def key_of(device)
  "#{kind_of(device)}#{device.name.upcase}"
end

# Parallel devices are joined into one when the netlists are simplified, so a
# name is first looked up as read and later found again by its class and nets.
as_read = {}
circuit.each_device { |device| as_read[key_of(device)] = [device.device_class.name, nets_of(device)] }
netlist.simplify
schematic.simplify
matched = compare
puts "symmetry: the layout and #{File.basename(schematic_path)} #{matched ? 'match' : 'do not match'}"
xref = lvs_data.xref

resolve = lambda do |device_name|
  key = device_name.upcase
  raise Hilint::DeckError, "#{sidecar.path}: device #{device_name} is not in #{schematic_path}" unless as_read.key?(key)

  found = circuit.each_device.select { |device| key_of(device) == key }
  found = circuit.each_device.select { |device| [device.device_class.name, nets_of(device)] == as_read[key] } if found.empty?
  raise Hilint::DeckError, "device #{device_name} is not found again once parallel devices are joined" unless found.size == 1

  other = xref.other_device_for(found[0])
  raise Hilint::DeckError, "device #{device_name} has no layout device in the cross reference" unless other
  [found[0], other]
end

net_of = lambda do |net_name|
  net = circuit.net_by_name(net_name.upcase) || circuit.net_by_name(net_name)
  raise Hilint::DeckError, "#{sidecar.path}: net #{net_name} is not in #{schematic_path}" unless net

  other = xref.other_net_for(net)
  raise Hilint::DeckError, "net #{net_name} has no layout net in the cross reference" unless other
  [net, other]
end

# DEVICE PARAMETERS
# MOS W and L, or HBT emitter width and length; the stripe count is the
# number of extracted devices that were joined in parallel.
def parameter(device, name)
  device_class = device.device_class
  case name
  when 'W' then device_class.has_parameter?('W') ? device.parameter('W') : device.parameter('we')
  when 'L' then device_class.has_parameter?('L') ? device.parameter('L') : device.parameter('le')
  when 'Nx' then device_class.has_parameter?('Nx') ? device.parameter('Nx') : nil
  when 'stripes' then 1 + device.each_combined_abstract.to_a.size
  end
end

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

judged = Hash.new(false)
compare_pair = lambda do |group, first_name, second_name|
  first_schematic, first = resolve.(first_name)
  second_schematic, second = resolve.(second_name)
  raise Hilint::DeckError, "#{first_name} and #{second_name} are one device after parallel devices are joined" if first_schematic.id == second_schematic.id
  unless first.device_class.name.casecmp?(second.device_class.name)
    raise Hilint::DeckError, "#{first_name} is #{first.device_class.name} and #{second_name} is #{second.device_class.name}"
  end

  PARAMETERS.each do |parameter_name|
    rule = "sym.#{group}.#{parameter_name}"
    values = [first, second].map { |device| parameter(device, parameter_name) }
    next if values.any?(&:nil?)

    judged[rule] = true
    findings.measured(rule, "#{first_name} #{values[0].round(4)}, #{second_name} #{values[1].round(4)}")
    next if (values[0] - values[1]).abs <= SAME

    findings.add(rule, [first, second].map { |device| device_box(lvs_data, device) })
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
# Each routing layer's shapes of a net are cut into horizontal and into
# vertical runs. A point's wire width is the shorter of its two runs, so every
# piece of one width is summed as its area over that width, and a net of two
# wire widths is measured along both.
def runs(region, rotation)
  back = rotation.inverted
  groups = Hash.new { |hash, key| hash[key] = RBA::Region.new }
  region.transformed(rotation).decompose_trapezoids_to_region(RBA::Polygon::TD_htrapezoids).each do |piece|
    height = piece.bbox.height
    next if height.zero?

    groups[(piece.area.to_f / height).round].insert(piece.transformed(back))
  end
  groups
end

def wire_length(region)
  return 0.0 if region.is_empty?

  across = runs(region, RBA::Trans::R0)
  along = runs(region, RBA::Trans::R90)
  length = 0.0
  across.each do |across_run, across_region|
    along.each do |along_run, along_region|
      area = (across_region & along_region).area
      length += area.to_f / [across_run, along_run].min if area.positive?
    end
  end
  length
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
