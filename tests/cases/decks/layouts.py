import klayout.db as kdb

from hilint.draw import NM, Drawing
from hilint.frame import Frame
from cells import fill_x1, inv_x1

# EDITING
# Cases start from our own cells or a bare frame and change one feature by
# one grid step (5 nm) on either side of the rule's limit.
STEP = 0.005


def frame(spec, name, sites=4, width=None, height=None, pmos_psd=True):
    outline = Frame(spec, sites)
    if width is not None:
        outline.width = width
    if height is not None:
        outline.height = height
    cell = outline.new_drawing(name)
    outline.draw(cell, pmos_psd=pmos_psd)
    return cell


def cut(cell, layer, x0, y0, x1, y1):
    """Remove a box from every shape on the layer."""
    component = cell.component
    shapes = component.shapes(component.kcl.layer(*cell.layers[layer]))
    box = kdb.Box(round(x0 * NM), round(y0 * NM), round(x1 * NM), round(y1 * NM))
    kept = kdb.Region(shapes) - kdb.Region(box)
    shapes.clear()
    shapes.insert(kept)


def named(cell, name):
    cell.component.name = name
    return cell


def finish(cell, path):
    """Write the case and free its name, because one case can serve two rules in one process."""
    return cell.write_and_free(path)


def frame_box(spec, path, name, layer, *box):
    """A bare frame with one box added."""
    cell = frame(spec, name)
    cell.box(layer, *box)
    return finish(cell, path)


def frame_cut(spec, path, name, layer, *box):
    """A bare frame with one box cut away."""
    cell = frame(spec, name)
    cut(cell, layer, *box)
    return finish(cell, path)


# TEMPLATE DECK

def boundary_off_origin(spec, path):
    cell = frame(spec, "boundary_off_origin")
    cut(cell, "prBoundary", -1, -1, 3, 6)
    cell.box("prBoundary", STEP, 0, 1.92 + STEP, 4.62)
    return finish(cell, path)


def boundary_one_step_up(spec, path):
    cell = frame(spec, "boundary_one_step_up")
    cut(cell, "prBoundary", -1, -1, 3, 6)
    cell.box("prBoundary", 0, STEP, 1.92, 4.62 + STEP)
    return finish(cell, path)


def boundary_missing(spec, path):
    return frame_cut(spec, path, "boundary_missing", "prBoundary", -1, -1, 3, 6)


def boundary_twice(spec, path):
    return frame_box(spec, path, "boundary_twice", "prBoundary", 2.4, 0, 4.32, 4.62)


def boundary_notched(spec, path):
    return frame_cut(spec, path, "boundary_notched", "prBoundary", 1.92 - STEP, 4.62 - STEP, 1.92, 4.62)


def boundary_at_origin(spec, path):
    return finish(frame(spec, "boundary_at_origin"), path)


def site_one_step_wide(spec, path):
    cell = frame(spec, "site_one_step_wide")
    cut(cell, "prBoundary", -1, -1, 3, 6)
    cell.box("prBoundary", 0, 0, 1.92 + STEP, 4.62)
    return finish(cell, path)


def site_whole(spec, path):
    return finish(frame(spec, "site_whole", width=1.92), path)


def height_one_step_tall(spec, path):
    return finish(frame(spec, "height_one_step_tall", height=4.62 + STEP), path)


def height_one_step_short(spec, path):
    return finish(frame(spec, "height_one_step_short", height=4.62 - STEP), path)


def height_eleven_tracks(spec, path):
    return finish(frame(spec, "height_eleven_tracks", height=4.62), path)


def rail_one_step_wide(spec, path):
    return frame_box(spec, path, "rail_one_step_wide", "Metal1", 0, 0.22, 1.92, 0.22 + STEP)


def rail_one_step_narrow_at_right(spec, path):
    return frame_cut(spec, path, "rail_one_step_narrow_at_right", "Metal1", 1.72, 0.22 - STEP, 1.92, 0.22)


def rail_wide_in_middle(spec, path):
    return frame_box(spec, path, "rail_wide_in_middle", "Metal1", 0.48, 0.22, 1.44, 0.22 + STEP)


def rail_wide_outward_in_middle(spec, path):
    return frame_box(spec, path, "rail_wide_outward_in_middle", "Metal1", 0.48, -0.22 - STEP, 1.44, -0.22)


def vdd_rail_one_step_narrow_at_left(spec, path):
    return frame_cut(spec, path, "vdd_rail_one_step_narrow_at_left", "Metal1", 0, 4.4, 0.2, 4.4 + STEP)


def vdd_rail_wide_in_middle(spec, path):
    return frame_box(spec, path, "vdd_rail_wide_in_middle", "Metal1", 0.48, 4.4 - STEP, 1.44, 4.4)


# A strap leaves the rail edge and runs on for at least strap_run (0.16 um).
def strap(spec, name, run, ledge=False):
    cell = frame(spec, name)
    cell.box("Metal1", 0.64, 0.22, 0.8, 0.22 + run)
    if ledge:
        cell.box("Metal1", 0.8, 0.22, 1.2, 0.22 + STEP)
    return cell


def strap_one_step_short(spec, path):
    return finish(strap(spec, "strap_one_step_short", 0.16 - STEP), path)


def strap_with_ledge(spec, path):
    return finish(strap(spec, "strap_with_ledge", 0.16, ledge=True), path)


def strap_at_run(spec, path):
    return finish(strap(spec, "strap_at_run", 0.16), path)


def rail_stated_width(spec, path):
    return finish(frame(spec, "rail_stated_width"), path)


def rail_one_step_gap(spec, path):
    return frame_cut(spec, path, "rail_one_step_gap", "Metal1", 0.9, 4.3, 0.9 + STEP, 5.0)


def rail_one_step_up(spec, path):
    cell = frame(spec, "rail_one_step_up")
    cut(cell, "Metal1", -1, -0.3, 3, 0.3)
    cell.box("Metal1", 0, -0.22 + STEP, 1.92, 0.22 + STEP)
    return finish(cell, path)


def rail_at_position(spec, path):
    return finish(frame(spec, "rail_at_position"), path)


def nwell_one_step_low(spec, path):
    return frame_box(spec, path, "nwell_one_step_low", "NWell", -0.24, 2.11 - STEP, 1.92 + 0.24, 2.11)


def nwell_one_step_high(spec, path):
    return frame_cut(spec, path, "nwell_one_step_high", "NWell", -1, 2.11, 3, 2.11 + STEP)


def nwell_one_step_low_outside(spec, path):
    return frame_box(spec, path, "nwell_one_step_low_outside", "NWell", -0.24, 2.11 - STEP, 0, 2.11)


def nwell_at_edge(spec, path):
    return finish(frame(spec, "nwell_at_edge"), path)


def psd_one_step_high(spec, path):
    return frame_box(spec, path, "psd_one_step_high", "pSD", 0.18, 4.44, 1.92 - 0.18, 4.44 + STEP)


def psd_lower_edge_one_step_low(spec, path):
    return frame_box(spec, path, "psd_lower_edge_one_step_low", "pSD", 0.18, -0.18 - STEP, 1.92 - 0.18, -0.18)


def psd_at_edges(spec, path):
    return finish(frame(spec, "psd_at_edges"), path)


def metal1_pin(spec, name, x0, y0, x1, y1):
    cell = frame(spec, name)
    cell.box("Metal1", x0, y0, x1, y1)
    cell.pin("Metal1", "A", x0, y0, x1, y1, at=(0.72, 2.1))
    return cell


# Via1 room at a crossing is 0.21 by 0.29 um (0.19 cut, 0.01 and 0.05 enclosure).
def m1_pin_one_step_narrow(spec, path):
    return finish(metal1_pin(spec, "m1_pin_one_step_narrow", 0.72 - 0.1, 1.955, 0.72 + 0.105, 2.245), path)


def m1_pin_one_step_off_crossing(spec, path):
    return finish(metal1_pin(spec, "m1_pin_one_step_off_crossing", 0.62, 1.955 + STEP, 0.83, 2.245 + STEP), path)


def m1_pin_via_room(spec, path):
    return finish(metal1_pin(spec, "m1_pin_via_room", 0.615, 1.955, 0.825, 2.245), path)


def metal2_pin(spec, name, centre):
    cell = frame(spec, name)
    cell.box("Metal2", centre - 0.1, 1.5, centre + 0.1, 2.5)
    cell.pin("Metal2", "X", centre - 0.1, 1.5, centre + 0.1, 2.5)
    return cell


def m2_pin_one_step_off_track(spec, path):
    return finish(metal2_pin(spec, "m2_pin_one_step_off_track", 0.72 + STEP), path)


def m2_pin_on_track(spec, path):
    return finish(metal2_pin(spec, "m2_pin_on_track", 0.72), path)


def label_one_step_off_pin(spec, path):
    cell = frame(spec, "label_one_step_off_pin")
    cell.box("Metal1", 0.615, 1.955, 0.825, 2.245)
    cell.box("Metal1.pin", 0.615, 1.955, 0.825, 2.245)
    cell.label("Metal1", "A", 0.825 + STEP, 2.1)
    return finish(cell, path)


def label_on_pin_edge(spec, path):
    cell = frame(spec, "label_on_pin_edge")
    cell.box("Metal1", 0.615, 1.955, 0.825, 2.245)
    cell.box("Metal1.pin", 0.615, 1.955, 0.825, 2.245)
    cell.label("Metal1", "A", 0.825, 2.1)
    return finish(cell, path)


def label_in_subcell(spec, path):
    import gdsfactory as gf

    cell = frame(spec, "label_in_subcell")
    cell.box("Metal1", 0.615, 1.955, 0.825, 2.245)
    cell.box("Metal1.pin", 0.615, 1.955, 0.825, 2.245)
    child = gf.Component(name="label_in_subcell_child")
    child.add_label("A", position=(0.72, 2.1), layer=cell.layers["Metal1.text"])
    cell.component.add_ref(child)
    name = finish(cell, path)
    child.delete()
    return name


# GUARD-RING DECK

def inverter(spec, name):
    return named(inv_x1.draw(spec), name)


def inverter_cut(spec, path, name, layer, box):
    cell = inverter(spec, name)
    cut(cell, layer, *box)
    return finish(cell, path)


def ptap_slit_through(spec, path):
    return inverter_cut(spec, path, "ptap_slit_through", "Activ", (1.0, 1.7, 1.0 + STEP, 1.9))


def ptap_slit_one_step_short(spec, path):
    return inverter_cut(spec, path, "ptap_slit_one_step_short", "Activ", (1.0, 1.72 + STEP, 1.0 + STEP, 1.9))


def ptap_outer_slit_through(spec, path):
    return inverter_cut(spec, path, "ptap_outer_slit_through", "Activ", (1.0, -0.2, 1.0 + STEP, 0.2))


def ntap_slit_through(spec, path):
    return inverter_cut(spec, path, "ntap_slit_through", "Activ", (1.0, 2.3, 1.0 + STEP, 2.55))


def ntap_slit_one_step_short(spec, path):
    return inverter_cut(spec, path, "ntap_slit_one_step_short", "Activ", (1.0, 2.35 + STEP, 1.0 + STEP, 2.55))


def solid_column_slit_through(spec, path):
    cell = named(fill_x1.draw(spec), "solid_column_slit_through")
    cut(cell, "Activ", -0.1, 1.0, 0.6, 1.0 + STEP)
    return finish(cell, path)


def solid_column(spec, path):
    return finish(named(fill_x1.draw(spec), "solid_column"), path)


# An n+ diffusion with no gate (an antenna diode) inside the ptap ring is no ring.
def diode_inside_ptap_ring(spec, path):
    return frame_box(spec, path, "diode_inside_ptap_ring", "Activ", 0.8, 0.8, 1.2, 1.2)


def ptap_inner_edge_one_step_thin(spec, path):
    return inverter_cut(spec, path, "ptap_inner_edge_one_step_thin", "Activ", (0.2, 1.87 - STEP, 1.72, 1.87))


def ptap_outer_edge_one_step_thin(spec, path):
    return inverter_cut(spec, path, "ptap_outer_edge_one_step_thin", "Activ", (-0.1, -0.15, 2.0, -0.15 + STEP))


def ntap_inner_edge_one_step_thin(spec, path):
    return inverter_cut(spec, path, "ntap_inner_edge_one_step_thin", "Activ", (0.2, 2.35, 1.72, 2.35 + STEP))


def ntap_outer_edge_one_step_thin(spec, path):
    return inverter_cut(spec, path, "ntap_outer_edge_one_step_thin", "Activ", (-0.1, 4.77 - STEP, 2.0, 4.77))


def rings_as_drawn(spec, path):
    return finish(inverter(spec, "rings_as_drawn"), path)


def device(cell, x0, y0, x1, y1, pmos):
    """A bare transistor: Activ with a poly gate across it, in pSD for a PMOS."""
    cell.box("Activ", x0, y0, x1, y1)
    middle = round((x0 + x1) / 2 / STEP) * STEP
    cell.box("GatPoly", middle - 0.065, y0, middle + 0.065, y1)
    if pmos:
        cell.box("pSD", x0, y0, x1, y1)


def device_left_of_ring(spec, path, name, gap, pmos):
    """A device beside the ring's left stripe, in the NMOS or PMOS row of the template."""
    cell = frame(spec, name)
    low, high = spec["devices"]["pmos_y" if pmos else "nmos_y"]
    device(cell, 0.15 + gap, low, 0.15 + gap + 0.6, high, pmos=pmos)
    return finish(cell, path)


def ptap_space_one_step_short(spec, path):
    return device_left_of_ring(spec, path, "ptap_space_one_step_short", 0.33 - STEP, pmos=False)


def ptap_space_stated(spec, path):
    return device_left_of_ring(spec, path, "ptap_space_stated", 0.33, pmos=False)


def ntap_space_one_step_short(spec, path):
    return device_left_of_ring(spec, path, "ntap_space_one_step_short", 0.33 - STEP, pmos=True)


def ntap_space_stated(spec, path):
    return device_left_of_ring(spec, path, "ntap_space_stated", 0.33, pmos=True)


def ptap_poly_one_step_over(spec, path):
    return frame_box(spec, path, "ptap_poly_one_step_over", "GatPoly", 1.0, 1.5, 1.13, 1.72 + STEP)


def ptap_poly_one_step_short(spec, path):
    return frame_box(spec, path, "ptap_poly_one_step_short", "GatPoly", 1.0, 1.5, 1.13, 1.72 - STEP)


# Poly right across the ring's inner stripe makes no transistor: the ring
# stays one loop and the stripe under the poly is no tap.
def ptap_poly_across(spec, path):
    return frame_box(spec, path, "ptap_poly_across", "GatPoly", 1.0, 1.6, 1.13, 1.99)


def ntap_psd_one_step_over(spec, path):
    return frame_box(spec, path, "ntap_psd_one_step_over", "pSD", 0.18, 2.5 - STEP, 1.74, 2.53)


def ntap_psd_one_step_short(spec, path):
    return frame_box(spec, path, "ntap_psd_one_step_short", "pSD", 0.18, 2.5 + STEP, 1.74, 2.53)


# fill_x1 has one ring contact under each rail, at x 0.16 to 0.32.
def ptap_contact_one_step_off_rail(spec, path):
    cell = named(fill_x1.draw(spec), "ptap_contact_one_step_off_rail")
    cut(cell, "Metal1", 0.32 - STEP, -0.3, 0.33, 0.3)
    return finish(cell, path)


def ptap_contact_under_rail(spec, path):
    cell = named(fill_x1.draw(spec), "ptap_contact_under_rail")
    cut(cell, "Metal1", 0.32, -0.3, 0.335, 0.3)
    return finish(cell, path)


def ntap_contact_one_step_off_rail(spec, path):
    cell = named(fill_x1.draw(spec), "ntap_contact_one_step_off_rail")
    cut(cell, "Metal1", 0.32 - STEP, 4.3, 0.33, 4.9)
    return finish(cell, path)


def ntap_contact_under_rail(spec, path):
    cell = named(fill_x1.draw(spec), "ntap_contact_under_rail")
    cut(cell, "Metal1", 0.32, 4.3, 0.335, 4.9)
    return finish(cell, path)


# The PMOS draws its own pSD, so only its Activ edge moves against the ring.
def pmos_one_step_into_ring(spec, path):
    cell = frame(spec, "pmos_one_step_into_ring", pmos_psd=False)
    device(cell, 0.6, 2.5 - STEP, 1.2, 3.2, pmos=True)
    return finish(cell, path)


def pmos_one_step_inside_ring(spec, path):
    cell = frame(spec, "pmos_one_step_inside_ring", pmos_psd=False)
    device(cell, 0.6, 2.5 + STEP, 1.2, 3.2, pmos=True)
    return finish(cell, path)


# The ptap ring's pSD reaches 0.03 um into the hole, and a gate under it
# would be read as a PMOS gate. It is cut back to the ring's inner edge over
# the NMOS, so only the NMOS Activ edge moves against the ring.
def nmos_against_ring(spec, path, name, top):
    cell = frame(spec, name)
    cut(cell, "pSD", 0.4, 1.69, 1.4, 1.72)
    device(cell, 0.6, 1.0, 1.2, top, pmos=False)
    return finish(cell, path)


def nmos_one_step_into_ring(spec, path):
    return nmos_against_ring(spec, path, "nmos_one_step_into_ring", 1.72 + STEP)


def nmos_one_step_inside_ring(spec, path):
    return nmos_against_ring(spec, path, "nmos_one_step_inside_ring", 1.72 - STEP)


# KIT TEMPLATE
# Drawn to template/sg13g2_stdcell.yaml: tap stripes under the rails and no ring.

def kit_frame(name, spec, width):
    cell = Drawing(name, spec)
    cell.box("prBoundary", 0, 0, width, 3.78)
    for net, y in (("VSS", 0.0), ("VDD", 3.78)):
        cell.box("Metal1", 0, y - 0.22, width, y + 0.22)
        cell.pin("Metal1", net, 0, y - 0.22, width, y + 0.22, at=(width / 2, y))
        cell.box("Activ", 0, y - 0.15, width, y + 0.15)
        cell.box("Cont", 0.64, y - 0.08, 0.8, y + 0.08)
    cell.box("pSD", -0.07, -0.18, width + 0.07, 0.18)
    cell.box("NWell", -0.24, 1.75, width + 0.24, 4.17)
    return cell


def antenna_diode(name, spec, recognised):
    cell = kit_frame(name, spec, 1.44)
    cell.box("Activ", 0.35, 0.49, 1.13, 1.27)
    cell.box("Cont", 0.66, 0.8, 0.82, 0.96)
    cell.box("Metal1", 0.61, 0.75, 0.87, 1.01)
    cell.pin("Metal1", "A", 0.61, 0.75, 0.87, 1.01)
    if recognised:
        cell.box("Recog.diode", 0.33, 0.47, 1.15, 1.29)
        cell.box("pSD", -0.07, 1.76, 1.51, 3.6)
        cell.box("Activ", 0.215, 2.06, 1.265, 3.4)
        cell.box("Recog.diode", 0.215, 2.06, 1.265, 3.4)
        cell.box("Cont", 0.66, 2.65, 0.82, 2.81)
        cell.box("Metal1", 0.61, 1.01, 0.87, 2.86)
    return cell


def kit_antenna_diode(spec, path):
    return finish(antenna_diode("kit_antenna_diode", spec, recognised=False), path)


# Both diodes of sg13g2_antennanp, n+ below and p+ above, under the kit's
# diode recognition layer.
def kit_antenna_diodes_recognised(spec, path):
    return finish(antenna_diode("kit_antenna_diodes_recognised", spec, recognised=True), path)


# A tie cell's NMOS whose source diffusion runs into the VSS stripe, which
# has its contacts: there is no ring, and nothing else is wrong with it.
def kit_tie_source_in_stripe(spec, path):
    cell = kit_frame("kit_tie_source_in_stripe", spec, 1.92)
    cell.box("Activ", 0.5, 0.0, 1.2, 1.2)
    cell.box("GatPoly", 0.4, 0.5, 1.3, 0.63)
    return finish(cell, path)


# A flip-flop's p+ source and drain diffusion drawn as one loop that joins
# the VDD stripe, with two gates across its lower leg.
def kit_pmos_loop_in_stripe(spec, path):
    cell = kit_frame("kit_pmos_loop_in_stripe", spec, 2.88)
    cell.box("pSD", -0.07, 1.76, 2.95, 3.6)
    cell.polygon("Activ", [(0.3, 2.2), (2.5, 2.2), (2.5, 3.7), (0.3, 3.7), (0.3, 2.6), (0.8, 2.6),
                           (0.8, 3.3), (2.0, 3.3), (2.0, 2.6), (0.3, 2.6)])
    for x in (1.0, 1.6):
        cell.box("GatPoly", x, 2.0, x + 0.13, 2.8)
    return finish(cell, path)


# CASES
# (rule, expected, drawer): "fail" must give the rule a marker, "pass" none.
TEMPLATE = [
    ("template.boundary", "fail", boundary_off_origin),
    ("template.boundary", "fail", boundary_one_step_up),
    ("template.boundary", "fail", boundary_missing),
    ("template.boundary", "fail", boundary_twice),
    ("template.boundary", "fail", boundary_notched),
    ("template.boundary", "pass", boundary_at_origin),
    ("template.site", "fail", site_one_step_wide),
    ("template.site", "pass", site_whole),
    ("template.height", "fail", height_one_step_tall),
    ("template.height", "fail", height_one_step_short),
    ("template.height", "pass", height_eleven_tracks),
    ("template.rail.width", "fail", rail_one_step_wide),
    ("template.rail.width", "fail", rail_one_step_narrow_at_right),
    ("template.rail.width", "fail", rail_wide_in_middle),
    ("template.rail.width", "fail", rail_wide_outward_in_middle),
    ("template.rail.width", "fail", vdd_rail_one_step_narrow_at_left),
    ("template.rail.width", "fail", vdd_rail_wide_in_middle),
    ("template.rail.width", "fail", strap_one_step_short),
    ("template.rail.width", "fail", strap_with_ledge),
    ("template.rail.width", "pass", strap_at_run),
    ("template.rail.width", "pass", rail_stated_width),
    ("template.rail.position", "fail", rail_one_step_up),
    ("template.rail.position", "fail", rail_one_step_gap),
    ("template.rail.position", "pass", rail_at_position),
    ("template.nwell.edge", "fail", nwell_one_step_low),
    ("template.nwell.edge", "fail", nwell_one_step_high),
    ("template.nwell.edge", "fail", nwell_one_step_low_outside),
    ("template.nwell.edge", "pass", nwell_at_edge),
    ("template.psd.edge", "fail", psd_one_step_high),
    ("template.psd.edge", "fail", psd_lower_edge_one_step_low),
    ("template.psd.edge", "pass", psd_at_edges),
    ("template.pin.m1_track", "fail", m1_pin_one_step_narrow),
    ("template.pin.m1_track", "fail", m1_pin_one_step_off_crossing),
    ("template.pin.m1_track", "pass", m1_pin_via_room),
    ("template.pin.m2_track", "fail", m2_pin_one_step_off_track),
    ("template.pin.m2_track", "pass", m2_pin_on_track),
    ("template.pin.label", "fail", label_one_step_off_pin),
    ("template.pin.label", "fail", label_in_subcell),
    ("template.pin.label", "pass", label_on_pin_edge),
]

GUARDRING = [
    ("ring.ptap.closed", "fail", ptap_slit_through),
    ("ring.ptap.closed", "fail", ptap_outer_slit_through),
    ("ring.ptap.closed", "pass", ptap_slit_one_step_short),
    ("ring.ntap.closed", "fail", ntap_slit_through),
    ("ring.ntap.closed", "pass", ntap_slit_one_step_short),
    ("ring.ptap.closed", "fail", solid_column_slit_through),
    ("ring.ptap.closed", "pass", solid_column),
    ("ring.ptap.closed", "pass", diode_inside_ptap_ring),
    ("ring.ptap.tap", "pass", diode_inside_ptap_ring),
    ("ring.ptap.width", "fail", ptap_inner_edge_one_step_thin),
    ("ring.ptap.width", "fail", ptap_outer_edge_one_step_thin),
    ("ring.ptap.width", "pass", rings_as_drawn),
    ("ring.ntap.width", "fail", ntap_inner_edge_one_step_thin),
    ("ring.ntap.width", "fail", ntap_outer_edge_one_step_thin),
    ("ring.ntap.width", "pass", rings_as_drawn),
    ("ring.ptap.space", "fail", ptap_space_one_step_short),
    ("ring.ptap.space", "pass", ptap_space_stated),
    ("ring.ntap.space", "fail", ntap_space_one_step_short),
    ("ring.ntap.space", "pass", ntap_space_stated),
    ("ring.ptap.tap", "fail", ptap_poly_one_step_over),
    ("ring.ptap.tap", "pass", ptap_poly_one_step_short),
    ("ring.ptap.tap", "fail", ptap_poly_across),
    ("ring.ptap.closed", "pass", ptap_poly_across),
    ("ring.ntap.tap", "fail", ntap_psd_one_step_over),
    ("ring.ntap.tap", "pass", ntap_psd_one_step_short),
    ("ring.ptap.contact", "fail", ptap_contact_one_step_off_rail),
    ("ring.ptap.contact", "pass", ptap_contact_under_rail),
    ("ring.ntap.contact", "fail", ntap_contact_one_step_off_rail),
    ("ring.ntap.contact", "pass", ntap_contact_under_rail),
    ("ring.device.enclosed", "fail", pmos_one_step_into_ring),
    ("ring.ntap.space", "fail", pmos_one_step_into_ring),
    ("ring.device.enclosed", "pass", pmos_one_step_inside_ring),
    ("ring.device.enclosed", "fail", nmos_one_step_into_ring),
    ("ring.ptap.space", "fail", nmos_one_step_into_ring),
    ("ring.device.enclosed", "pass", nmos_one_step_inside_ring),
]

KIT_TEMPLATE = [
    ("ring.ptap.contact", "pass", kit_antenna_diode),
    ("ring.ptap.closed", "pass", kit_antenna_diode),
    ("ring.ptap.tap", "pass", kit_antenna_diode),
    ("ring.ptap.closed", "pass", kit_antenna_diodes_recognised),
    ("ring.ptap.tap", "pass", kit_antenna_diodes_recognised),
    ("ring.ptap.contact", "pass", kit_antenna_diodes_recognised),
    ("ring.ntap.closed", "pass", kit_antenna_diodes_recognised),
    ("ring.ntap.tap", "pass", kit_antenna_diodes_recognised),
    ("ring.ntap.contact", "pass", kit_antenna_diodes_recognised),
    ("ring.ptap.closed", "fail", kit_tie_source_in_stripe),
    ("ring.ptap.contact", "pass", kit_tie_source_in_stripe),
    ("ring.ptap.tap", "pass", kit_tie_source_in_stripe),
    ("ring.ntap.closed", "fail", kit_pmos_loop_in_stripe),
    ("ring.ntap.tap", "pass", kit_pmos_loop_in_stripe),
    ("ring.ntap.contact", "pass", kit_pmos_loop_in_stripe),
]
