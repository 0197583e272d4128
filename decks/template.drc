# %include hilint.rb

RULES = {
  'template.boundary' => 'exactly one outline shape, a rectangle at the origin',
  'template.site' => 'width a whole number of sites',
  'template.height' => 'height equal to the track count times the pitch',
  'template.rail.width' => 'each rail meets both side boundaries at the stated width, and Metal1 that leaves a rail edge runs on for the strap run',
  'template.rail.position' => 'each rail covers its stated band over the full width',
  'template.nwell.edge' => 'NWell lower edge at the stated y over the full width',
  'template.psd.edge' => 'every horizontal pSD edge at a stated y',
  'template.pin.m1_track' => 'each Metal1 pin covers a track crossing with Via1 room',
  'template.pin.m2_track' => 'each Metal2 pin centred on a vertical track',
  'template.pin.label' => 'each pin shape has a label, each label lies on a pin shape'
}.freeze

spec = Hilint::Spec.new(Hilint.need($spec, 'spec'))
gds = Hilint.need($gds, 'gds')
layout = Hilint.read_layout(gds)
names = Hilint.cells(layout, $cells)

outline_layer = spec['outline_layer']
grid = spec['grid']
pitch = spec['track_pitch']
tracks = spec['height_tracks']
site_width = spec['site.width']
track_x_pitch = spec['vertical_tracks.pitch']
track_x_offset = spec['vertical_tracks.offset']
rail_layer = Hilint.layer(spec['rails.layer'])
rail_width = spec['rails.width']
strap_run = spec['rails.strap_run']
rail_ys = [spec['rails.vss_y'], spec['rails.vdd_y']]
nwell_edge = spec['nwell.lower_edge_y']
psd_edges = spec['psd.edges_y']
pin_layers = spec['pins.layers']
via = spec['pins.via1']
pin_layers.each do |name|
  raise Hilint::DeckError, "pins on #{name}: the deck has track rules for Metal1 and Metal2 only" unless %w[Metal1 Metal2].include?(name)
end

findings = Hilint::Findings.new('template', RULES, gds, spec.path)

names.each do |name|
  source(layout, name)
  dbu = source.layout.dbu
  um = ->(value) { Hilint.dbu_of(value, dbu) }
  findings.cell(name, dbu)
  step = um.(grid)
  cell_box = source.cell_obj.bbox

  # OUTLINE
  outline = input(*outline_layer).data
  shapes = outline.each.to_a
  frame = Hilint.frame(outline, cell_box)
  width = frame.width
  height = frame.height
  if shapes.size != 1
    findings.add('template.boundary', shapes.empty? ? [cell_box] : shapes)
  elsif !shapes[0].is_box? || shapes[0].bbox.left != 0 || shapes[0].bbox.bottom != 0
    findings.add('template.boundary', shapes)
  else
    findings.pass('template.boundary')
  end

  if width % um.(site_width) != 0
    findings.add('template.site', [frame])
  else
    findings.pass('template.site')
  end

  if height != um.(tracks * pitch)
    findings.add('template.height', [frame])
  else
    findings.pass('template.height')
  end

  # RAILS
  # The rail cross-section is taken in a one-grid-step strip inside each side
  # boundary, where the neighbouring cell's rail must meet it. Inside the cell
  # Metal1 may leave a rail edge only as a strap, which runs on for at least
  # the strap run; a shorter step off the edge widens the rail.
  metal = input(*rail_layer).data.merged
  half = um.(rail_width) / 2
  run = um.(strap_run)
  findings.pass('template.rail.position')
  findings.pass('template.rail.width')
  rail_ys.each do |rail_y|
    y = um.(rail_y)
    band = Hilint.box_region(0, y - half, width, y + half)
    missing = band - metal
    findings.add('template.rail.position', missing) unless missing.is_empty?

    wrong = RBA::Region.new
    [[0, step], [width - step, width]].each do |left, right|
      strip = Hilint.box_region(left, cell_box.bottom - step, right, cell_box.top + step)
      centre = Hilint.box_region(left, y, right, y + 1)
      piece = (metal & strip).merged.interacting(centre)
      wrong += piece ^ (band & strip)
    end

    [[y + half, y + half + run], [y - half - run, y - half]].each do |bottom, top|
      zone = Hilint.box_region(0, bottom, width, top)
      # A column of the zone that Metal1 does not fill from edge to edge holds no
      # strap. The mode is given because sized(0, run) would take run for the mode.
      short_columns = (zone - metal).sized(0, run, 2) & zone
      wrong += (metal & short_columns).interacting(band)
    end
    findings.add('template.rail.width', wrong.merged) unless wrong.is_empty?
  end

  # NWELL
  nwell = input(*Hilint.layer('NWell')).data.merged
  edge = um.(nwell_edge)
  gap = Hilint.box_region(0, edge, width, edge + step) - nwell
  # NWell below the edge is wrong outside the boundary too, where it would
  # reach into the neighbouring cell
  below = nwell & Hilint.box_region(cell_box.left - step, [cell_box.bottom, edge].min - step, cell_box.right + step, edge)
  stray = gap + below
  if stray.is_empty?
    findings.pass('template.nwell.edge')
  else
    findings.add('template.nwell.edge', stray.merged)
  end

  # PSD
  allowed = psd_edges.map { |value| um.(value) }
  psd = input(*Hilint.layer('pSD')).data.merged
  off_edges = psd.edges.with_angle(0, false).each.reject { |e| allowed.include?(e.p1.y) }
  if off_edges.empty?
    findings.pass('template.psd.edge')
  else
    findings.add('template.psd.edge', off_edges)
  end

  # PINS
  room = [um.(via['size']) + 2 * um.(via['enclosure']), um.(via['size']) + 2 * um.(via['endcap'])]
  x_pitch = um.(track_x_pitch)
  x_offset = um.(track_x_offset)
  y_pitch = um.(pitch)
  %w[template.pin.m1_track template.pin.m2_track template.pin.label].each { |rule| findings.pass(rule) }

  pin_layers.each do |layer_name|
    pins = input(*Hilint.layer("#{layer_name}.pin")).data.merged.each.to_a
    # labels count in the top cell only, where the LEF writer and sign-off read them
    points = %w[text pin].flat_map do |purpose|
      index = source.layout.find_layer(*Hilint.layer("#{layer_name}.#{purpose}"))
      index.nil? ? [] : source.cell_obj.shapes(index).each(RBA::Shapes::STexts).map { |shape| shape.text.trans.disp.to_p }
    end

    unlabelled = pins.reject { |pin| points.any? { |point| pin.inside?(point) } }
    stray_labels = points.reject { |point| pins.any? { |pin| pin.inside?(point) } }
                         .map { |point| RBA::Box.new(point.x - step, point.y - step, point.x + step, point.y + step) }
    findings.add('template.pin.label', unlabelled + stray_labels) unless (unlabelled + stray_labels).empty?

    if layer_name == 'Metal1'
      off_track = pins.reject do |pin|
        shape = RBA::Region.new(pin)
        box = pin.bbox
        first_x = ((box.left - x_offset).to_f / x_pitch).floor
        last_x = ((box.right - x_offset).to_f / x_pitch).ceil
        first_y = (box.bottom.to_f / y_pitch).floor
        last_y = (box.top.to_f / y_pitch).ceil
        (first_x..last_x).any? do |i|
          (first_y..last_y).any? do |j|
            x = x_offset + i * x_pitch
            y = j * y_pitch
            [room, room.reverse].any? do |w, h|
              (Hilint.box_region(x - w / 2, y - h / 2, x - w / 2 + w, y - h / 2 + h) - shape).is_empty?
            end
          end
        end
      end
      findings.add('template.pin.m1_track', off_track) unless off_track.empty?
    else
      off_centre = pins.reject do |pin|
        doubled = pin.bbox.left + pin.bbox.right - 2 * x_offset
        (doubled % (2 * x_pitch)).zero?
      end
      findings.add('template.pin.m2_track', off_centre) unless off_centre.empty?
    end
  end
end

findings.write($report, $summary)
