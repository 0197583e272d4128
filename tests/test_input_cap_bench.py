import re

import pytest

from conftest import ROOT
from hilint import hold_study, spice

DECK = ROOT / "bench" / "hold" / "input_cap.sp"
FIGURE = re.compile(r"^(hidly_hold_x[12]_ff)\s*=\s*(\S+)", re.MULTILINE)


def stand_in(name, femtofarads):
    """A cell whose A pin is a plain capacitor, so that Q = C V is the whole answer."""
    return "\n".join([f".subckt {name} A X VDD VSS", f"ca A VSS {femtofarads}f", "rx X VSS 1meg", ".ends"])


def measure(tmp_path, cells):
    # As sign-off runs the deck: its title, the supply as a parameter, the cells, then the body.
    title, body = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.2", *cells, body])
    found = dict(FIGURE.findall(spice.run(tmp_path, deck, "input_cap bench", "set num_threads=1\n")))
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("femtofarads, within", [(2.97, True), (3.03, False)])
def test_a_capacitor_just_inside_and_just_past_the_limit(tmp_path, femtofarads, within):
    limits = hold_study.input_limits()
    figures = measure(tmp_path, [stand_in("hidly_hold_x1", femtofarads), stand_in("hidly_hold_x2", 1.0)])
    assert figures["hidly_hold_x1_ff"] == pytest.approx(femtofarads, abs=0.005)
    assert figures["hidly_hold_x2_ff"] == pytest.approx(1.0, abs=0.005)
    assert (figures["hidly_hold_x1_ff"] <= limits["hidly_hold_x1"]) == within


def test_the_cells_are_told_apart(tmp_path):
    figures = measure(tmp_path, [stand_in("hidly_hold_x1", 1.5), stand_in("hidly_hold_x2", 4.5)])
    assert figures == {"hidly_hold_x1_ff": pytest.approx(1.5, abs=0.005),
                       "hidly_hold_x2_ff": pytest.approx(4.5, abs=0.005)}


def test_a_missing_cell_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError):
        measure(tmp_path, [stand_in("hidly_hold_x1", 2.0)])
