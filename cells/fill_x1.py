from hilint.frame import Frame

SITES = 1


def draw(spec):
    # One site cannot hold two half-stripes (Act.b, pSD.b), so the rings are one solid tap column.
    frame = Frame(spec, SITES)
    cell = frame.new_drawing("fill_x1")
    frame.draw(cell, solid=True, pmos_psd=False)
    return cell
