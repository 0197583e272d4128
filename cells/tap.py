from hilint.draw import CONT, CONT_SPACE, M1_ENDCAP, contact_row
from hilint.frame import Frame

SITES = 1


def draw(spec):
    frame = Frame(spec, SITES)
    cell = frame.new_drawing("tap")
    frame.draw(cell, solid=True, pmos_psd=False)

    # CONTACTED COLUMNS
    # Both tap regions are solid across the site, contacted over their height
    # and strapped to their rails.
    x = spec.site_width / 2
    half = CONT / 2
    ptap, ntap = spec.rings["ptap"], spec.rings["ntap"]
    clear = half + CONT_SPACE  # from the rail contact at the site centre
    low = sum(ptap["outer_y"]) / 2 + clear
    spans = contact_row(cell, x, low, ptap["inner_y"][1] - 0.07)
    cell.box("Metal1", x - half, spec["rails"]["vss_y"], x + half, spans[-1][1] + M1_ENDCAP)
    high = sum(ntap["outer_y"]) / 2 - clear
    spans = contact_row(cell, x, ntap["inner_y"][0] + 0.07, high)
    cell.box("Metal1", x - half, spans[0][0] - M1_ENDCAP, x + half, spec["rails"]["vdd_y"])
    return cell
