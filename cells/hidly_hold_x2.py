from cells import hold
from cells.hold import Stage, Unit

SITES = 8
UNITS = [Unit(slow=Stage(wn=0.30, wp=1.20, length=0.95), fast=Stage(wn=0.80, wp=1.20, length=0.18, fingers=2))]


def draw(spec):
    return hold.draw(spec, "hidly_hold_x2", SITES, UNITS)
