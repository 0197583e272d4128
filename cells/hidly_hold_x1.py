from cells import hold
from cells.hold import Stage, Unit

SITES = 6
UNITS = [Unit(slow=Stage(wn=0.15, wp=0.15, length=0.30, p_length=0.25), fast=Stage(wn=0.80, wp=1.20, length=0.40))]


def draw(spec):
    return hold.draw(spec, "hidly_hold_x1", SITES, UNITS)
