from cells import hold
from cells.hold import Stage, Unit

SITES = 7
UNITS = [Unit(slow=Stage(wn=0.30, wp=1.10, length=1.05), fast=Stage(wn=0.80, wp=1.20, length=0.18))]


def draw(spec):
    return hold.draw(spec, "hidly_hold_x1", SITES, UNITS)
