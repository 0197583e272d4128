require 'json'
require 'yaml'

module Hilint

  class DeckError < StandardError; end

  # SG13G2 LAYERS
  LAYERS = {
    'Activ' => [1, 0], 'Activ.mask' => [1, 20], 'BiWind' => [3, 0], 'GatPoly' => [5, 0], 'Cont' => [6, 0],
    'nSD' => [7, 0], 'nSD.block' => [7, 21], 'Metal1' => [8, 0], 'Metal1.pin' => [8, 2], 'Metal1.text' => [8, 25],
    'Metal2' => [10, 0], 'Metal2.pin' => [10, 2], 'Metal2.text' => [10, 25], 'BasPoly' => [13, 0],
    'pSD' => [14, 0], 'Via1' => [19, 0], 'RES' => [24, 0], 'TRANS' => [26, 0], 'SalBlock' => [28, 0],
    'Via2' => [29, 0], 'Metal3' => [30, 0], 'NWell' => [31, 0], 'nBuLay' => [32, 0], 'EmWind' => [33, 0],
    'MIM' => [36, 0], 'ThickGateOx' => [44, 0], 'PWell' => [46, 0], 'PWell.block' => [46, 21],
    'Via3' => [49, 0], 'Metal4' => [50, 0], 'HeatTrans' => [51, 0], 'HeatRes' => [52, 0], 'Via4' => [66, 0],
    'Metal5' => [67, 0], 'EXTBlock' => [111, 0], 'TopVia1' => [125, 0], 'TopMetal1' => [126, 0],
    'PolyRes' => [128, 0], 'Vmim' => [129, 0], 'TopVia2' => [133, 0], 'TopMetal2' => [134, 0],
    'EmWiHV' => [156, 0]
  }.freeze

  KIT = 'ihp-sg13g2'

  def self.layer(name)
    LAYERS.fetch(name) { raise DeckError, "unknown layer #{name}" }
  end

  def self.need(value, what)
    raise DeckError, "missing parameter #{what} (-rd #{what}=...)" if value.nil? || value.to_s.empty?
    value
  end

  # A mapping parsed from a file by the block; a missing or garbled file stops the run.
  def self.read_mapping(path, kind)
    begin
      data = yield File.read(path)
    rescue Errno::ENOENT, Errno::EACCES => e
      raise DeckError, "#{path}: cannot read #{kind}: #{e.message}"
    rescue Psych::SyntaxError => e
      raise DeckError, "#{path}: garbled YAML: #{e.message}"
    rescue JSON::ParserError => e
      raise DeckError, "#{path}: garbled JSON: #{e.message.lines.first.strip}"
    end
    raise DeckError, "#{path}: expected a mapping" unless data.is_a?(Hash)
    data
  end

  # SPEC
  # The driver validates the spec first; here a missing key still stops the run.
  class Spec
    attr_reader :path, :data

    def initialize(path)
      @path = path
      @data = Hilint.read_mapping(path, 'spec') { |text| YAML.safe_load(text) }
      kit = @data.fetch('kit', KIT)
      raise DeckError, "#{path}: kit #{kit} is not known to the hilint decks (#{KIT} only)" unless kit == KIT
    end

    def [](dotted)
      dotted.split('.').reduce(@data) do |node, key|
        raise DeckError, "#{@path}: #{dotted}: missing" unless node.is_a?(Hash) && node.key?(key)
        node[key]
      end
    end

    def key?(dotted)
      self[dotted]
      true
    rescue DeckError
      false
    end
  end

  # SIDECAR
  # The driver validates the sidecar against its schema and the schematic
  # first; here a missing key still stops the run.
  MIRRORED_LAYERS = %w[Activ Activ.mask BiWind GatPoly Cont nSD nSD.block pSD BasPoly NWell PWell PWell.block
                       nBuLay ThickGateOx SalBlock RES PolyRes EXTBlock TRANS EmWind EmWiHV HeatTrans HeatRes
                       MIM Vmim Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5 TopVia1 TopMetal1
                       TopVia2 TopMetal2].freeze
  class Sidecar
    attr_reader :path, :data

    def initialize(path)
      @path = path
      @data = Hilint.read_mapping(path, 'sidecar') { |text| JSON.parse(text) }
    end

    def fetch(key)
      @data.fetch(key) { raise DeckError, "#{@path}: #{key}: missing" }
    end

    # Gives 'x' or 'y' and the axis position in um.
    def axis
      axis = fetch('axis')
      raise DeckError, "#{@path}: axis: give x or y" unless axis.is_a?(Hash) && axis.size == 1 && %w[x y].include?(axis.keys[0])
      [axis.keys[0], axis.values[0].to_f]
    end

    def window
      window = fetch('window')
      raise DeckError, "#{@path}: window: give [x0, y0, x1, y1] in um" unless window.is_a?(Array) && window.size == 4
      window.map(&:to_f)
    end

    # Gives the net length tolerance in um and in percent.
    def tolerance
      tolerance = fetch('length_tolerance')
      raise DeckError, "#{@path}: length_tolerance: give um and percent" unless tolerance.is_a?(Hash)

      %w[um percent].map do |key|
        tolerance.fetch(key) { raise DeckError, "#{@path}: length_tolerance.#{key}: missing" }.to_f
      end
    end

    # The listed layers, or nil where the sidecar lists none and every layer
    # that the window holds is mirrored.
    def layers
      listed = @data['layers']
      return nil if listed.nil?
      raise DeckError, "#{@path}: layers: expected a list of layer names" unless listed.is_a?(Array) && !listed.empty?

      listed
    end

    # Net names that the level above joins, as KLayout's connect_implicit joins them.
    def joined
      names = @data.fetch('joined', [])
      raise DeckError, "#{@path}: joined: expected a list of net names" unless names.is_a?(Array) && names.all? { |name| name.is_a?(String) && !name.empty? }

      names
    end

    def pairs(key)
      @data.fetch(key, [])
    end

    # The schematic's subcircuit, where its name is not the layout cell's.
    def subcircuit
      @data['subcircuit']
    end
  end

  # CELLS
  def self.cells(layout, wanted)
    names = if wanted.nil? || wanted.to_s.empty?
              layout.each_top_cell.map { |index| layout.cell(index).name }.sort
            else
              wanted.to_s.split(',').map(&:strip).reject(&:empty?)
            end
    raise DeckError, 'no cell to check' if names.empty?
    missing = names.reject { |name| layout.cell(name) }
    raise DeckError, "cell not found: #{missing.join(', ')}" unless missing.empty?
    names
  end

  def self.read_layout(path)
    raise DeckError, "#{path}: no such layout" unless File.file?(path)
    layout = RBA::Layout.new
    begin
      layout.read(path)
    rescue StandardError => e
      raise DeckError, "#{path}: unreadable layout: #{e.message}"
    end
    layout
  end

  # FINDINGS
  # Every rule of the deck is entered for every cell, so the summary shows a
  # rule that did not run as missing and never as a zero.
  class Findings
    def initialize(deck, rules, gds, spec_path)
      @deck = deck
      @rules = rules
      @gds = gds
      @spec_path = spec_path
      @cells = {}
      @measured = {}
      @notes = {}
      @rdb = RBA::ReportDatabase.new("hilint #{deck}")
      @rdb.top_cell_name = File.basename(gds)
      @categories = {}
      rules.each { |rule, text| @categories[rule] = @rdb.create_category(rule).tap { |c| c.description = text } }
    end

    def cell(name, dbu)
      @cell = name
      @dbu = dbu
      @rdb_cell = @rdb.create_cell(name)
      @cells[name] = {}
    end

    def add(rule, shapes)
      raise DeckError, "rule #{rule} is not a rule of the #{@deck} deck" unless @categories.key?(rule)
      entry = (@cells[@cell][rule] ||= { 'count' => 0, 'at' => [] })
      list = shapes.respond_to?(:each) && !shapes.is_a?(RBA::Polygon) ? shapes.each.to_a : [shapes]
      list.each do |shape|
        box = shape.bbox
        item = @rdb.create_item(@rdb_cell.rdb_id, @categories[rule].rdb_id)
        item.add_value(shape_value(shape))
        at = [box.left, box.bottom, box.right, box.top].map { |v| (v * @dbu).round(3) }
        entry['count'] += 1
        entry['at'] << at
        centre = [(at[0] + at[2]) / 2.0, (at[1] + at[3]) / 2.0].map { |v| format('%.3f', v) }
        puts "#{rule} #{@cell} at (#{centre.join(', ')}) box #{at.map { |v| format('%.3f', v) }.join(' ')}"
      end
    end

    # A figure that a rule judged, kept for the report.
    def measured(rule, text)
      raise DeckError, "rule #{rule} is not a rule of the #{@deck} deck" unless @categories.key?(rule)
      (@measured[@cell] ||= []) << "#{rule} #{text}"
      puts "measured #{rule} #{@cell} #{text}"
    end

    # A cell whose residue vanishes under a half turn about centre (x, y in um).
    def point_symmetric(centre)
      (@point ||= {})[@cell] = centre
    end

    # A remark on the run that is neither a figure nor a finding.
    def note(text)
      (@notes[@cell] ||= []) << text
      puts "note #{@cell} #{text}"
    end

    def pass(rule)
      raise DeckError, "rule #{rule} is not a rule of the #{@deck} deck" unless @categories.key?(rule)
      @cells[@cell][rule] ||= { 'count' => 0, 'at' => [] }
    end

    def not_applicable(rule, reason)
      raise DeckError, "rule #{rule} is not a rule of the #{@deck} deck" unless @categories.key?(rule)
      @cells[@cell][rule] = { 'count' => 0, 'at' => [], 'not_applicable' => reason }
    end

    def write(report, summary)
      @cells.each do |name, entries|
        missing = @rules.keys - entries.keys
        raise DeckError, "rules that did not run on #{name}: #{missing.join(', ')}" unless missing.empty?
      end
      @rdb.save(report) if report && !report.empty?
      counts = Hash.new(0)
      @cells.each_value { |rules| rules.each { |rule, entry| counts[rule] += entry['count'] } }
      @rules.each_key { |rule| puts "rule #{rule}: #{counts[rule]}" }
      return unless summary && !summary.empty?

      data = { 'deck' => @deck, 'gds' => @gds, 'spec' => @spec_path, 'rules' => @rules.keys, 'cells' => @cells }
      data['measured'] = @measured unless @measured.empty?
      data['notes'] = @notes unless @notes.empty?
      data['point_symmetric'] = @point if @point
      File.write(summary, JSON.pretty_generate(data) + "\n")
    end

    private

    def shape_value(shape)
      raise DeckError, "cannot report a #{shape.class}" unless shape.respond_to?(:to_dtype)

      RBA::RdbItemValue.new(shape.to_dtype(@dbu))
    end
  end

  # GEOMETRY
  def self.dbu_of(value, dbu)
    (value.to_f / dbu).round
  end

  # The outline's box, or the cell's where there is no outline (template.boundary reports that).
  def self.frame(outline, cell_box)
    outline.count.positive? ? outline.bbox : cell_box
  end

  def self.box_region(left, bottom, right, top)
    RBA::Region.new(RBA::Box.new(left, bottom, right, top))
  end

  # SLOTS
  # Each cell is placed in a slot of its own, in a row under one new top cell,
  # so that a derivation can run once over all of them. The gap is far wider
  # than any distance that a derivation or rule looks across. Gives the new
  # cell's name and, for each cell, its slot and the shift that brings the
  # slot's shapes back to the cell's own coordinates.
  SLOT_GAP_UM = 10

  def self.slots(layout, names)
    top_name = 'HILINT_SLOTS'
    top_name += '_' while layout.cell(top_name)
    top = layout.create_cell(top_name)
    gap = dbu_of(SLOT_GAP_UM, layout.dbu)
    cursor = 0
    slots = {}
    names.each do |name|
      cell = layout.cell(name)
      box = cell.bbox.empty? ? RBA::Box.new(0, 0, 0, 0) : cell.bbox
      shift = RBA::Vector.new(cursor - box.left, 0)
      top.insert(RBA::CellInstArray.new(cell.cell_index, RBA::Trans.new(shift)))
      slots[name] = [RBA::Region.new(box.moved(shift).enlarged(gap / 2, gap / 2)), -shift]
      cursor += box.width + gap
    end
    [top_name, slots]
  end

  # A merged region's polygons in one slot, moved back to the cell's coordinates.
  def self.in_slot(region, slot)
    window, home = slot
    region.inside(window).moved(home)
  end
end
