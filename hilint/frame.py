from hilint.draw import Drawing, contact_line


class Frame:
    """The template part of a cell: outline, rails, guard rings, NWell and pSD."""

    def __init__(self, spec, sites):
        self.spec = spec
        self.sites = sites
        self.width = round(sites * spec.site_width, 6)
        self.height = spec.height

    def draw(self, drawing, solid=False, contacted_column=False, pmos_psd=True):
        spec = self.spec
        width, height = self.width, self.height

        # OUTLINE
        drawing.box("prBoundary", 0, 0, width, height)

        # RAILS
        half = spec["rails"]["width"] / 2
        for net, y in (("VSS", spec["rails"]["vss_y"]), ("VDD", spec["rails"]["vdd_y"])):
            drawing.box("Metal1", 0, y - half, width, y + half)
            drawing.pin("Metal1", net, 0, y - half, width, y + half, at=(width / 2, y))

        # RINGS
        ptap, ntap = spec.rings["ptap"], spec.rings["ntap"]
        self.ring(drawing, ptap, bottom=ptap["outer_y"], top=ptap["inner_y"], solid=solid)
        self.ring(drawing, ntap, bottom=ntap["inner_y"], top=ntap["outer_y"], solid=solid)

        # contacts to the rails, on the vertical tracks
        pitch = spec["vertical_tracks"]["pitch"]
        offset = spec["vertical_tracks"]["offset"]
        margin = 0.07
        for y_range in (ptap["outer_y"], ntap["outer_y"]):
            y = (y_range[0] + y_range[1]) / 2
            contact_line(drawing, y, margin, width - margin, pitch, offset)

        # NWELL
        nwell = spec["nwell"]
        side = nwell.get("side_extension", 0.0)
        drawing.box("NWell", -side, nwell["lower_edge_y"], width + side, ntap["outer_y"][1] + side)

        # PSD
        psd = spec["psd"]
        edges = psd["edges_y"]
        side = psd.get("side_extension", 0.0)
        leg = psd["leg_width"]
        if solid or width < 2 * leg + 0.31:
            drawing.box("pSD", -side, edges[0], width + side, edges[3])
        else:
            drawing.box("pSD", -side, edges[0], width + side, edges[1])
            drawing.box("pSD", -side, edges[2], width + side, edges[3])
            drawing.box("pSD", -side, edges[1], leg, edges[2])
            drawing.box("pSD", width - leg, edges[1], width + side, edges[2])
        if pmos_psd:
            inner = ntap["min_width"] + side
            drawing.box("pSD", inner, edges[4], width - inner, edges[5])

    def ring(self, drawing, ring, bottom, top, solid):
        width = self.width
        if solid:
            drawing.box(ring["layer"], 0, bottom[0], width, top[1])
            return
        stripe = ring["min_width"]
        drawing.box(ring["layer"], 0, bottom[0], width, bottom[1])
        drawing.box(ring["layer"], 0, top[0], width, top[1])
        drawing.box(ring["layer"], 0, bottom[1], stripe, top[0])
        drawing.box(ring["layer"], width - stripe, bottom[1], width, top[0])

    def device_rows(self, name, wn, wp):
        """(n_low, n_high, p_low, p_high): each device against the middle of the cell,
        where its gate pad is."""
        nmos_y = self.spec["devices"]["nmos_y"]
        pmos_y = self.spec["devices"]["pmos_y"]
        if wn > nmos_y[1] - nmos_y[0] or wp > pmos_y[1] - pmos_y[0]:
            raise ValueError(f"{name}: Wn {wn} or Wp {wp} does not fit the template's device rows")
        return nmos_y[1] - wn, nmos_y[1], pmos_y[0], pmos_y[0] + wp

    def new_drawing(self, name):
        return Drawing(name, self.spec)
