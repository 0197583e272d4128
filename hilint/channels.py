"""Rows of devices joined by Metal2 stubs to Metal3 tracks in the channels between
them, and by Metal4 trunks from channel to channel.

Wire widths and cut counts follow the kit's DC current density (sg13g2_tech.lef,
DCCURRENTDENSITY): 2 mA per um of Metal2 to Metal5 and 0.4 mA per Via1 to Via4 cut.
"""
import math
from dataclasses import dataclass, field

import klayout.db as db

CUT = 0.19               # V1.a to V4.a
CUT_SPACE = 0.29         # the LEF's spacing for three adjacent cuts, above V1.b's 0.22
CUT_ENCLOSURE = 0.05     # V*.c1 endcap, kept on every side
M2_ENCLOSURE = 0.005     # M2.c, beside a Via1 whose two other sides keep M2.c1's 0.05
MIN_WIDTH = 0.5
TRACK_SPACE = 0.5        # over M3.e's 0.24
CHANNEL_MARGIN = 0.6     # first track to the channel's edge
MA_PER_UM = 2.0          # Metal2 to Metal5
MA_PER_CUT = 0.4
TOP_CUT = 0.42           # TV1.a
TOP_CUT_SPACE = 0.42     # TV1.b
TOP_ENCLOSURE = 0.42     # TV1.d; Metal5 needs 0.1 (TV1.c)
DBU = 0.001


class RouteError(ValueError):
    pass


def cuts_needed(current_ma):
    return max(1, math.ceil(current_ma / MA_PER_CUT - 1e-9))


def width_for(current_ma):
    """The width of a wire for current_ma, wide enough too that a square junction of two
    such wires holds the cuts that the current needs."""
    side = math.ceil(math.sqrt(cuts_needed(current_ma)) - 1e-9)
    junction = side * (CUT + CUT_SPACE) - CUT_SPACE + 2 * CUT_ENCLOSURE
    wanted = max(MIN_WIDTH, current_ma / MA_PER_UM, junction)
    return round(math.ceil(wanted / 0.1 - 1e-9) * 0.1, 6)


def cut_counts(box, size=CUT, space=CUT_SPACE, enclosure=CUT_ENCLOSURE):
    x0, y0, x1, y1 = box
    enclosures = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
    return [max(0, int((high - low - 2 * margin + space + 1e-9) // (size + space)))
            for (low, high), margin in zip(((x0, x1), (y0, y1)), enclosures)]


def fill_cuts(drawing, cut_layer, box, size=CUT, space=CUT_SPACE, enclosure=CUT_ENCLOSURE):
    """As many cuts as fit inside box less the enclosure; returns their count (at least one, or an error)."""
    nx, ny, _ = _cut_array(drawing, cut_layer, box, size, space, enclosure)
    return nx * ny


def _cut_array(drawing, cut_layer, box, size, space, enclosure):
    """Draws the cuts of fill_cuts; returns their columns, rows and outline."""
    x0, y0, x1, y1 = box
    counts = cut_counts(box, size, space, enclosure)
    if min(counts) < 1:
        raise RouteError(f"no room for a {cut_layer} cut in {box}")
    nx, ny = counts
    grid = drawing.spec["grid"]
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    left = round(((x0 + x1) / 2 - span_x / 2) / grid) * grid
    bottom = round(((y0 + y1) / 2 - span_y / 2) / grid) * grid
    for i in range(nx):
        for j in range(ny):
            cx, cy = left + i * (size + space), bottom + j * (size + space)
            drawing.box(cut_layer, cx, cy, cx + size, cy + size)
    return nx, ny, tuple(round(v, 6) for v in (left, bottom, left + span_x, bottom + span_y))


def _grid_below(value, grid):
    return round(math.floor(value / grid + 1e-6) * grid, 6)


def _grid_above(value, grid):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


@dataclass
class Stub:
    net: str
    row: int
    terminal: str           # the device terminal's name in its row item
    item: object
    x: float
    direction: str          # "up" or "down"
    width: float
    current: float          # mA through the Via1 onto a Metal1 terminal
    pad: float              # how far a Metal1 terminal may grow toward the stub for more cuts


@dataclass
class Trunk:
    net: str
    x: float
    width: float
    partner: str = None     # a mirror partner whose tracks the trunk spans too
    channels: tuple = None  # the only channels whose tracks it joins


@dataclass
class Row:
    index: int
    height: float
    items: list = field(default_factory=list)
    y: float = None


class Item:
    """A device in a row: draw(drawing, y) draws it with its row's bottom on y and returns its terminals."""

    def __init__(self, draw):
        self.draw_at = draw
        self.terminals = None


class Block:
    def __init__(self, drawing, currents, pairs, power=("VCC", "GND"), half_width=None, outer=None):
        self.drawing = drawing
        self.currents = currents            # net -> mA
        self.mirror = {}
        for a, b in pairs:
            self.mirror[a], self.mirror[b] = b, a
        self.power = power
        self.rows = []
        self.stubs = []
        self.trunks = []
        self.edges = set()
        self.half_width = half_width
        self.outer = outer
        self.shapes = {}                   # (layer, net) -> Region
        self.tracks = {}                   # (channel, net) -> (x0, y0, x1, y1)
        self.channels = []
        self.afterwards = []
        self.pins = []
        self.reaches = []
        self.shortfalls = []              # (net, cut layer, x, cuts needed, cuts drawn)

    # PLACING
    def row(self, height):
        row = Row(len(self.rows), height)
        self.rows.append(row)
        return row

    def item(self, row, draw):
        item = Item(draw)
        row.items.append(item)
        return item

    def width(self, net):
        if net not in self.currents:
            raise RouteError(f"no current given for net {net}")
        return width_for(self.currents[net])

    def stub(self, net, row, item, terminal, x, direction, width=None, current=None, pad=0.0):
        """A Metal2 stub from a terminal to net's track in the channel above or below the row.

        A supply's stub carries the current given here, any other net's stub the net's."""
        if direction not in ("up", "down"):
            raise RouteError(f"stub direction {direction}")
        if width is None:
            width = MIN_WIDTH if net in self.power else self.width(net)
        if current is None:
            current = 0.0 if net in self.power else self.currents.get(net, 0.0)
        self.stubs.append(Stub(net, row.index, terminal, item, x, direction, width, current, pad))

    def trunk(self, net, x, width=None, channels=None):
        """A vertical Metal4 trunk at x through every track of net. A net of a mirror pair
        gets a trunk as long as its partner's, so that the two are mirror images.

        Given channels, the trunk joins net's tracks in those channels alone, with a
        track in each, and passes the others without a cut. Such a trunk takes no
        length from its partner."""
        if channels is not None:
            channels = tuple(sorted(set(channels)))
            if len(channels) < 2:
                raise RouteError(f"trunk of {net} at x {x} is given {len(channels)} channel(s)")
            self.trunks.append(Trunk(net, x, width or self.width(net), None, channels))
            return
        partner = self.mirror.get(net)
        self.trunks.append(Trunk(net, x, width or self.width(net), partner))

    def reach(self, net, row, direction, x):
        """Widens net's track in the channel above (up) or below (down) row to x."""
        self.reaches.append((net, row.index + 1 if direction == "up" else row.index, x))

    def later(self, step):
        """step(block) runs once every device is drawn, for wiring inside a row."""
        self.afterwards.append(step)

    def local(self, net, layer, box):
        """A wire of net drawn inside a row, known to the short check."""
        self._shape(layer, net, box)

    def channel_of(self, stub):
        return stub.row + 1 if stub.direction == "up" else stub.row

    # TRACKS
    def assign(self):
        """Tracks per channel: slot lists whose nets do not overlap in x; returns the channel heights."""
        count = len(self.rows) + 1
        spans = [dict() for _ in range(count)]
        for stub in self.stubs:
            channel = self.channel_of(stub)
            self._extend(spans[channel], stub.net, stub.x - stub.width / 2, stub.x + stub.width / 2)
        for net, channel, x in self.reaches:
            if net not in spans[channel]:
                raise RouteError(f"{net} has no track in channel {channel} to widen")
            self._extend(spans[channel], net, x - self.width(net) / 2, x + self.width(net) / 2)
        for trunk in self.trunks:
            if trunk.channels is not None:
                for c in trunk.channels:
                    if not 0 <= c < count:
                        raise RouteError(f"trunk of {trunk.net} names channel {c}, of {count}")
                    self._extend(spans[c], trunk.net, trunk.x - trunk.width / 2, trunk.x + trunk.width / 2)
                continue
            channels = [c for c in range(count) if trunk.net in spans[c]]
            if len(channels) < 1:
                raise RouteError(f"trunk of {trunk.net} meets no channel")
            for c in range(min(channels), max(channels) + 1):
                if trunk.net in spans[c] or c in (min(channels), max(channels)):
                    self._extend(spans[c], trunk.net, trunk.x - trunk.width / 2, trunk.x + trunk.width / 2)
        for net in self.edges:
            for c in range(count):
                if net in spans[c]:
                    spans[c][net] = [-self.half_width, self.half_width]
        for net, side, x in self.pins:
            present = [c for c in range(count) if net in spans[c]]
            if not present:
                raise RouteError(f"pin {net} has no track")
            if side in ("left", "right"):
                c = present[0]
                edge = self.outer if side == "right" else -self.outer
                self._extend(spans[c], net, edge, edge)
            else:
                c = present[-1] if side == "top" else present[0]
                self._extend(spans[c], net, x - self.width(net) / 2, x + self.width(net) / 2)
        kinds = [dict() for _ in range(count)]
        for c in range(count):
            for net in spans[c]:
                ups = any(st.net == net and self.channel_of(st) == c and st.direction == "up" for st in self.stubs)
                downs = any(st.net == net and self.channel_of(st) == c and st.direction == "down" for st in self.stubs)
                kinds[c][net] = 0 if downs and not ups else 2 if ups and not downs else 1
        self.slots = []
        heights = []
        for c in range(count):
            slots = self._pack(spans[c], kinds[c])
            self.slots.append(slots)
            height = 2 * CHANNEL_MARGIN + sum(w for w, _ in slots) + TRACK_SPACE * max(0, len(slots) - 1)
            heights.append(height if slots else 0.0)
        return heights

    @staticmethod
    def _extend(spans, net, x0, x1):
        if net in spans:
            spans[net] = [min(spans[net][0], x0), max(spans[net][1], x1)]
        else:
            spans[net] = [x0, x1]

    def _pack(self, spans, kinds):
        """Slots top to bottom: [width, {net: (x0, x1)}].

        Nets reached only from the row above come first and nets reached only from
        the row below last, so that stubs from above and below never cross. A
        mirror pair takes one slot where its two spans are apart.
        """
        slots = []
        order = sorted(spans, key=lambda n: (kinds.get(n, 1), spans[n][0], n))
        done = set()
        for net in order:
            if net in done:
                continue
            group = [net]
            partner = self.mirror.get(net)
            if partner in spans and partner not in done and kinds.get(partner, 1) == kinds.get(net, 1) \
                    and not self._overlap(spans[net], spans[partner]):
                group.append(partner)
            width = max(self.width(n) for n in group)
            kind = kinds.get(net, 1)
            done.update(group)
            for slot in slots:
                if slot[0] == width and slot[2] == kind and \
                        all(not self._overlap(spans[n], other) for n in group for other in slot[1].values()):
                    for n in group:
                        slot[1][n] = tuple(spans[n])
                    break
            else:
                slots.append([width, {n: tuple(spans[n]) for n in group}, kind])
        return [(width, nets) for width, nets, _ in slots]

    @staticmethod
    def _overlap(a, b):
        return a[0] < b[1] + TRACK_SPACE and b[0] < a[1] + TRACK_SPACE

    # DRAWING
    def draw(self, bottom=0.0):
        heights = self.assign()
        y = bottom
        self.channels = []
        for index, row in enumerate(self.rows):
            self.channels.append((y, y + heights[index]))
            y += heights[index]
            row.y = y
            y += row.height
        self.channels.append((y, y + heights[-1]))
        top = y + heights[-1]
        for row in self.rows:
            for item in row.items:
                item.terminals = item.draw_at(self.drawing, row.y)
        for step in self.afterwards:
            step(self)
        for c, slots in enumerate(self.slots):
            y_top = self.channels[c][1] - CHANNEL_MARGIN
            for width, nets in slots:
                for net, (x0, x1) in nets.items():
                    box = (x0, y_top - width, x1, y_top)
                    self.tracks[(c, net)] = box
                    self._shape("Metal3", net, box)
                y_top -= width + TRACK_SPACE
        self.landings = {}
        for stub in self.stubs:
            self._draw_stub(stub)
        for trunk in self.trunks:
            self._draw_trunk(trunk)
        for net, side, x in self.pins:
            self._draw_pin(net, side, x, bottom, top)
        self._draw_landings()
        self._close_notches()
        return bottom, top

    def _draw_landings(self):
        """Via2 where stubs meet their track, once over each group of stubs that overlap."""
        for (layer, net), boxes in self.landings.items():
            region = db.Region()
            for (x0, y0, x1, y1), _ in boxes:
                region.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
            for polygon in region.merged().each():
                box = polygon.bbox()
                inside = [current for (x0, y0, x1, y1), current in boxes
                          if box.contains(db.Point(round((x0 + x1) / 2 / DBU), round((y0 + y1) / 2 / DBU)))]
                got = fill_cuts(self.drawing, layer, (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
                need = cuts_needed(max(inside, default=0.0))
                if got < need:
                    self.shortfalls.append((net, layer, box.center().x * DBU, need, got))

    def _close_notches(self, space=0.3):
        """Fills the gaps under space between shapes of one net, which M2.b to M4.b count as notches."""
        for (layer, net), region in list(self.shapes.items()):
            for _ in range(3):
                gaps = region.space_check(round(space / DBU), False, db.Metrics.Projection)
                if gaps.is_empty():
                    break
                for pair in gaps.each():
                    box = pair.bbox()
                    if box.width() > 0 and box.height() > 0:
                        self._shape(layer, net, (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
                region = self.shapes[(layer, net)].merged()
                self.shapes[(layer, net)] = region

    def pin(self, net, side, x=None):
        """A pin at the block's edge: on Metal3 at the end of the net's track (left, right),
        or on Metal4 from its track to the bottom or top edge at x."""
        if side not in ("left", "right", "top", "bottom"):
            raise RouteError(f"pin side {side}")
        self.pins.append((net, side, x))

    def _draw_pin(self, net, side, x, bottom, top):
        boxes = sorted(((c, box) for (c, name), box in self.tracks.items() if name == net))
        if side in ("left", "right"):
            box = boxes[0][1]
            end = box[2] if side == "right" else box[0]
            inner = end - 1.0 if side == "right" else end + 1.0
            pin = (min(end, inner), box[1], max(end, inner), box[3])
            layer = "Metal3"
        else:
            box = boxes[-1][1] if side == "top" else boxes[0][1]
            half = self.width(net) / 2
            x0, x1 = x - half, x + half
            if side == "top":
                wire = (x0, box[1], x1, top)
                pin = (x0, top - 1.0, x1, top)
            else:
                wire = (x0, bottom, x1, box[3])
                pin = (x0, bottom, x1, bottom + 1.0)
            self._shape("Metal4", net, wire)
            fill_cuts(self.drawing, "Via3", (x0, box[1], x1, box[3]))
            layer = "Metal4"
        self.drawing.box(layer + ".pin", *pin)
        grid = self.drawing.spec["grid"]
        self.drawing.label(layer, net, round((pin[0] + pin[2]) / 2 / grid) * grid,
                           round((pin[1] + pin[3]) / 2 / grid) * grid)

    def _draw_stub(self, stub):
        channel = self.channel_of(stub)
        if (channel, stub.net) not in self.tracks:
            raise RouteError(f"no track for {stub.net} in channel {channel}")
        track = self.tracks[(channel, stub.net)]
        terminal = stub.item.terminals[stub.terminal]
        tx0, ty0, tx1, ty1 = terminal.box
        half = stub.width / 2
        if terminal.layer == "Metal1" and min(tx1, stub.x + half) - max(tx0, stub.x - half) < CUT + 0.02 - 1e-6:
            raise RouteError(f"stub of {stub.net} at x {stub.x} misses its terminal {tx0}..{tx1}")
        grid = self.drawing.spec["grid"]
        x0 = _grid_below(stub.x - half, grid)      # outward, so mirrored
        x1 = _grid_above(stub.x + half, grid)      # stubs stay mirrored
        if stub.direction == "up":
            y0, y1 = (ty0 if terminal.layer == "Metal1" else (ty0 + ty1) / 2), track[3]
        else:
            y0, y1 = track[1], (ty1 if terminal.layer == "Metal1" else (ty0 + ty1) / 2)
        if y1 <= y0:
            raise RouteError(f"stub of {stub.net} runs backwards")
        if terminal.layer == "Metal1":
            overlap = (max(x0, tx0), ty0, min(x1, tx1), ty1)
            cuts = self._landing(stub, overlap, overlap[2] - overlap[0] >= overlap[3] - overlap[1])

            # Metal2 stops just past the cuts rather than at the terminal's far edge, so that
            # it keeps M2.e's 0.24 um from the device's Metal2 beyond (an npn13G2's emitter bar).
            sides = min(cuts[0] - x0, x1 - cuts[2])
            endcap = M2_ENCLOSURE if sides >= CUT_ENCLOSURE - 1e-6 else CUT_ENCLOSURE
            if stub.direction == "up":
                y0 = max(y0, _grid_below(cuts[1] - endcap, grid))
            else:
                y1 = min(y1, _grid_above(cuts[3] + endcap, grid))
        elif terminal.layer != "Metal2":
            raise RouteError(f"a stub cannot start on {terminal.layer}")
        self._shape("Metal2", stub.net, (x0, y0, x1, y1))
        self.landings.setdefault(("Via2", stub.net), []).append(((x0, track[1], x1, track[3]), stub.current))

    def _landing(self, stub, box, horizontal):
        """Via1 onto a Metal1 terminal; returns the cuts' outline. Where the terminal holds fewer
        cuts than the stub's current needs, Metal1 grows toward the stub, by whole rows of cuts,
        up to stub.pad."""
        along = (0.05, 0.01) if horizontal else (0.01, 0.05)      # V1.c1, V1.c
        need = cuts_needed(stub.current)
        x0, y0, x1, y1 = box
        grown = 0.0
        while math.prod(cut_counts(box, enclosure=along)) < need and grown + 1e-6 < stub.pad:
            grown = min(stub.pad, grown + CUT + CUT_SPACE)
            box = (x0, y0, x1, y1 + grown) if stub.direction == "up" else (x0, y0 - grown, x1, y1)
            along = CUT_ENCLOSURE
        if grown:
            self._shape("Metal1", stub.net, box)
        nx, ny, outline = _cut_array(self.drawing, "Via1", box, CUT, CUT_SPACE, along)
        if nx * ny < need:
            self.shortfalls.append((stub.net, "Via1", stub.x, need, nx * ny))
        return outline

    def _draw_trunk(self, trunk):
        boxes = [box for (c, net), box in self.tracks.items()
                 if net == trunk.net and (trunk.channels is None or c in trunk.channels)]
        ys = [(b[1], b[3]) for b in boxes if b[0] - 1e-6 <= trunk.x - trunk.width / 2 and trunk.x + trunk.width / 2 <= b[2] + 1e-6]
        if len(ys) < 2:
            raise RouteError(f"trunk of {trunk.net} at x {trunk.x} meets {len(ys)} track(s)")
        x0, x1 = trunk.x - trunk.width / 2, trunk.x + trunk.width / 2
        reach = ys + [(b[1], b[3]) for (c, net), b in self.tracks.items()
                      if trunk.partner and net == trunk.partner and b[0] - 1e-6 <= -trunk.x <= b[2] + 1e-6]
        self._shape("Metal4", trunk.net, (x0, min(y for y, _ in reach), x1, max(y for _, y in reach)))
        need = cuts_needed(0.0 if trunk.net in self.power else self.currents.get(trunk.net, 0.0))
        for y0, y1 in ys:
            got = fill_cuts(self.drawing, "Via3", (x0, y0, x1, y1))
            if got < need:
                self.shortfalls.append((trunk.net, "Via3", trunk.x, need, got))

    def _shape(self, layer, net, box):
        grid = self.drawing.spec["grid"]
        x0, y0, x1, y1 = (round(round(v / grid) * grid, 6) for v in box)
        self.drawing.box(layer, x0, y0, x1, y1)
        region = self.shapes.setdefault((layer, net), db.Region())
        region.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))

    def register(self, layer, net, box):
        """A shape drawn outside the router that the short check should know."""
        x0, y0, x1, y1 = box
        region = self.shapes.setdefault((layer, net), db.Region())
        region.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))

    def shorts(self, space=0.21):
        """Pairs of nets whose shapes on one routing layer touch or keep less than space."""
        found = []
        keys = sorted(self.shapes)
        for i, (layer, net) in enumerate(keys):
            for other_layer, other in keys[i + 1:]:
                if other_layer != layer or other == net:
                    continue
                a, b = self.shapes[(layer, net)], self.shapes[(layer, other)]
                if not (a & b).is_empty() or not a.separation_check(b, round(space / DBU)).is_empty():
                    found.append((layer, net, other))
        return found


# WIDE LINES
# SG13G2 layout rules 5.16 and 5.17: (layer, space, width, run) in um. Beside a line wider
# than width, other metal keeps space where the two run side by side for more than run.
# The kit's deck measures each rule as the separation of a layer from its own wide part,
# which KLayout (0.30.8) pairs nowhere that both lines are wide, so the generator checks
# its own layout as well.
WIDE_SPACE = {"M1.e": ("Metal1", 0.22, 0.3, 1.0), "M1.f": ("Metal1", 0.6, 10.0, 10.0)}
for _level in range(2, 6):
    WIDE_SPACE[f"M{_level}.e"] = (f"Metal{_level}", 0.24, 0.39, 1.0)
    WIDE_SPACE[f"M{_level}.f"] = (f"Metal{_level}", 0.6, 10.0, 10.0)


def wide_space(region, space, width, run):
    """Facing edges of region closer than space over more than run, one of the two on a part
    wider than width; the region is in nm, the limits in um. Returns a list of db.EdgePair."""
    steps = []
    for name, value in (("space", space), ("width", width), ("run", run)):
        step = round(value / DBU)
        if value <= 0 or abs(step * DBU - value) > 1e-9:
            raise ValueError(f"wide-line {name} {value} um is not a positive whole number of nm")
        steps.append(step)
    space, width, run = steps
    if width % 2:
        raise ValueError(f"wide-line width {width * DBU} um has no whole-nm half")
    merged = region.merged()
    wide = merged.sized(-width // 2).sized(width // 2).edges()
    pairs = merged.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    return [pair for pair in pairs.each()
            if not (db.Edges([pair.first]) & wide).is_empty() or not (db.Edges([pair.second]) & wide).is_empty()]


def crowded(drawing, rules=None):
    """Every place in the drawing that breaks a rule of WIDE_SPACE, as (rule, um apart, x, y)."""
    layout = drawing.component.kcl.layout
    if abs(layout.dbu - DBU) > 1e-12:
        raise RouteError(f"wide-line check: database unit {layout.dbu} um, not {DBU}")
    found = []
    for rule, (layer, space, width, run) in (rules or WIDE_SPACE).items():
        if layer not in drawing.layers:
            raise RouteError(f"wide-line check {rule}: no layer {layer} in the layer map")
        index = layout.find_layer(*drawing.layers[layer])
        region = db.Region() if index is None else db.Region(drawing.component.kdb_cell.begin_shapes_rec(index))
        if region.is_empty():
            raise RouteError(f"wide-line check {rule}: the layout has no {layer}")
        for pair in wide_space(region, space, width, run):
            centre = pair.bbox().to_dtype(DBU).center()
            found.append((rule, round(pair.distance() * DBU, 3), round(centre.x, 4), round(centre.y, 4)))
    return found


# SUPPLY STRAPS
def top_via_stack(drawing, box):
    """Via3, Via4 and TopVia1 arrays over box, from a Metal3 track up to TopMetal1."""
    x0, y0, x1, y1 = box
    drawing.box("Metal4", x0, y0, x1, y1)
    drawing.box("Metal5", x0, y0, x1, y1)
    fill_cuts(drawing, "Via3", box)
    fill_cuts(drawing, "Via4", box)
    fill_cuts(drawing, "TopVia1", box, TOP_CUT, TOP_CUT_SPACE, TOP_ENCLOSURE)
