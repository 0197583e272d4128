from hilint.frame import Frame

SITES = 2


def draw(spec):
    # Two sites hold both half-stripes with a hole between them, as every wider cell does.
    frame = Frame(spec, SITES)
    cell = frame.new_drawing("fill_x2")
    frame.draw(cell, pmos_psd=False)
    return cell
