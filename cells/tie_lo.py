from cells import tie

SITES = tie.SITES


def draw(spec):
    return tie.draw(spec, "tie_lo", high=False)
