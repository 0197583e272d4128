from cells import prog4
from cells.hold import Stage
from cells.prog4 import Sizes

SITES = 13
SIZES = Sizes(stage=Stage(wn=0.30, wp=0.30, length=0.50, p_length=0.15), varactor_w=0.60, varactor_l=0.50)


def draw(spec):
    return prog4.draw(spec, "hidly_prog4", SITES, SIZES)
