import re
import subprocess

import numpy
import pytest

from hilint import cml_bench, kit, spice
from hilint.cml_bench import BenchError, Hbt

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "cml"
SCHEMATIC = ROOT / "cells" / "cdl" / "cml_delay.cdl"


# NETLIST

def test_every_hbt_of_the_schematic_is_found():
    devices = cml_bench.hbts(SCHEMATIC.read_text())
    kinds = [device.kind for device in devices]
    # 5 stage pairs, 4 core followers, 4 upper devices, 7 segments of 3, 2 output followers, 1 reference
    assert kinds.count("npn13G2") == 10 + 4 + 4 + 21 + 2 + 1
    # 5 stage tails, 4 core sinks, 2 output sinks, 2 references
    assert kinds.count("npn13G2V") == 5 + 4 + 2 + 2
    path, gilbert = cml_bench.tails(devices)
    assert sorted(device.path for device in path) == [f"xdut.{stage}.qt" for stage in ("xin", "xl1", "xl2", "xl3", "xs1")]
    assert len(gilbert) == 7
    assert all(device.path.startswith("xdut.xg.xu") and device.path.endswith(".qt") for device in gilbert)


def test_nets_follow_the_ports_down_two_levels():
    devices = cml_bench.hbts((CASES / "two_level.spice").read_text(), top="top")
    assert devices == [Hbt("xdut.xu.xq1", "npn13G2", "outp", "inp", "xdut.mid"),
                       Hbt("xdut.xs", "npn13G2V", "xdut.mid", "vcc", "xdut.e")]
    assert devices[1].probe == "@q.xdut.xs.qnpn13g2v"


def test_ground_inside_a_subcircuit_is_node_zero():
    text = (CASES / "two_level.spice").read_text().replace("xs mid vcc e gnd", "xs mid vcc 0 gnd")
    devices = cml_bench.hbts(text, top="top")
    assert devices[1].emitter == "0"


def test_a_netlist_without_npn13g2v_fails():
    text = (CASES / "two_level.spice").read_text().replace("npn13G2V", "npn13G2")
    with pytest.raises(BenchError, match="no npn13G2V under top"):
        cml_bench.hbts(text, top="top")


def test_a_netlist_without_npn13g2_fails():
    text = (CASES / "two_level.spice").read_text().replace("npn13G2 nx=1", "npn13G2V nx=1")
    with pytest.raises(BenchError, match="no npn13G2 under top"):
        cml_bench.hbts(text, top="top")


def test_a_bipolar_type_without_a_limit_fails():
    text = (CASES / "two_level.spice").read_text().replace("npn13G2 nx=1", "npn13G2l nx=1")
    with pytest.raises(BenchError, match="xdut.xu.xq1 is a npn13g2l, which no limit covers"):
        cml_bench.hbts(text, top="top")


@pytest.mark.parametrize("change, message", [
    ((".ends top", ""), "subckt top has no .ends"),
    (("xu outp inp mid gnd unit", "xu outp inp mid unit"), "xdut.xu gives unit 3 nets for 4 ports"),
    (("xu outp inp mid gnd unit", "xu outp inp mid gnd top"), "top calls itself"),
    ((".subckt top", ".subckt other"), "no subcircuit top"),
    (("xu outp inp mid gnd unit", "xu outp inp mid gnd unti"), "xdut.xu calls unti, which is neither"),
    ((".ends unit", ".subckt\n.ends unit"), "subckt without a name"),
    (("xr1 a gnd gnd rppd w=1u l=1u m=1", "xr1 w=1u"), "cannot read"),
])
def test_a_garbled_netlist_fails(change, message):
    text = (CASES / "two_level.spice").read_text().replace(*change)
    with pytest.raises(BenchError, match=message):
        cml_bench.hbts(text, top="top")


def test_a_top_cell_with_other_ports_fails():
    with pytest.raises(BenchError, match="top has 10 ports, the bench connects 9"):
        cml_bench.hbts((CASES / "two_level.spice").read_text(), top="top", nets=cml_bench.PORTS[:9])


def test_tails_need_a_pair_above_them():
    devices = cml_bench.hbts((CASES / "two_level.spice").read_text(), top="top")
    with pytest.raises(BenchError, match="no path-stage tail"):
        cml_bench.tails(devices)


# CROSSINGS

def ramp(points, step=1e-12):
    """A piecewise-linear waveform sampled every step."""
    times = numpy.arange(points[0][0], points[-1][0] + step / 2, step)
    return times, numpy.interp(times, [time for time, _ in points], [value for _, value in points])


def test_one_crossing_is_interpolated():
    time, value = ramp([(0, -0.3), (10e-12, -0.3), (16e-12, 0.3), (40e-12, 0.3)])
    assert cml_bench.crossings(time, value, 0, 40e-12) == [pytest.approx(13e-12)]


def test_a_runt_gives_three_crossings_and_the_last_is_the_delay():
    time, value = ramp([(0, -0.3), (10e-12, -0.3), (14e-12, 0.1), (17e-12, -0.05), (21e-12, 0.3), (60e-12, 0.3)])
    input_ = numpy.where(time < 5e-12, -0.3, 0.3)
    found = cml_bench.crossings(time, value, 0, 60e-12)
    assert len(found) == 3
    delay, count = cml_bench.edge_delay(time, value, input_, 0, 60e-12)
    assert count == 3
    assert delay == pytest.approx(found[-1] - 4.5e-12)
    assert found[-1] > found[0]


def test_a_touch_of_zero_is_no_crossing():
    time, value = ramp([(0, -0.3), (10e-12, 0.0), (12e-12, 0.0), (20e-12, -0.3)])
    assert cml_bench.crossings(time, value, 0, 20e-12) == []


def test_a_crossing_through_a_zero_sample_counts_once():
    time, value = ramp([(0, -0.3), (10e-12, 0.0), (20e-12, 0.3)])
    assert cml_bench.crossings(time, value, 0, 20e-12) == [pytest.approx(10e-12)]


@pytest.mark.parametrize("stop, count", [(12.9e-12, 0), (13.1e-12, 1)])
def test_window_end_just_before_and_just_after_the_crossing(stop, count):
    time, value = ramp([(0, -0.3), (10e-12, -0.3), (16e-12, 0.3), (40e-12, 0.3)], step=0.1e-12)
    assert len(cml_bench.crossings(time, value, 0, stop)) == count


def test_a_window_outside_the_run_fails():
    time, value = ramp([(0, -0.3), (40e-12, 0.3)])
    with pytest.raises(BenchError, match="outside the run"):
        cml_bench.crossings(time, value, 0, 41e-12)


def test_a_waveform_with_nan_fails():
    time, value = ramp([(0, -0.3), (40e-12, 0.3)])
    value[5] = numpy.nan
    with pytest.raises(BenchError, match="not a number"):
        cml_bench.crossings(time, value, 0, 40e-12)


def test_an_output_that_never_crosses_fails():
    time, _ = ramp([(0, -0.3), (40e-12, 0.3)])
    with pytest.raises(BenchError, match="output does not cross"):
        cml_bench.edge_delay(time, numpy.full(time.size, -0.3), numpy.where(time < 5e-12, -0.3, 0.3), 0, 40e-12)


def test_an_input_that_crosses_twice_fails():
    time, value = ramp([(0, -0.3), (10e-12, 0.3), (20e-12, -0.3), (40e-12, -0.3)])
    with pytest.raises(BenchError, match="input crosses 2 times"):
        cml_bench.edge_delay(time, value, value, 0, 40e-12)


# DELAY FIGURES

def runs(rise, fall, crossings=None, vce=None):
    crossings = crossings or [1] * 8
    vce = vce or [(1.0, 1.5)] * 8
    return {code: {"rise": rise[code] * 1e-12, "fall": fall[code] * 1e-12, "crossings": crossings[code],
                   "vce": {"npn13G2": vce[code][0], "npn13G2V": vce[code][1]}} for code in range(8)}


def figure(figures, name):
    values = [value for key, value in figures if key == name]
    assert len(values) == 1, name
    return values[0]


@pytest.mark.parametrize("rise_step, fall_step", [(0.2, 0.5), (0.5, 0.2)])
def test_a_step_is_the_lesser_of_the_two_edges(rise_step, fall_step):
    rise = [10 + rise_step * code for code in range(8)]
    fall = [9 + fall_step * code for code in range(8)]
    figures = cml_bench.delay_figures(runs(rise, fall))
    assert figure(figures, "step3_ps") == pytest.approx(0.2)
    assert figure(figures, "range_ps") == pytest.approx(1.4)
    assert figure(figures, "delay3_ps") == pytest.approx((rise[3] + fall[3]) / 2)


def test_a_falling_step_is_negative():
    rise = [10 + 0.3 * code for code in range(8)]
    rise[5] = rise[4] - 0.1
    figures = cml_bench.delay_figures(runs(rise, rise))
    assert figure(figures, "step5_ps") == pytest.approx(-0.1)
    assert figure(figures, "step6_ps") == pytest.approx(0.7)


@pytest.mark.parametrize("where", [0, 7])
def test_the_most_crossings_and_highest_vce_over_codes(where):
    crossings = [1] * 8
    crossings[where] = 3
    vce = [(1.0, 1.5)] * 8
    vce[where] = (1.25, 1.9)
    vce[7 - where] = (1.1, 1.95)
    figures = cml_bench.delay_figures(runs([10] * 8, [10] * 8, crossings, vce))
    assert figure(figures, "crossings_max") == 3
    assert figure(figures, "vce_npn13g2_v") == 1.25
    assert figure(figures, "vce_npn13g2v_v") == 1.95


def test_a_missing_code_fails():
    figures = runs([10] * 8, [10] * 8)
    del figures[4]
    with pytest.raises(BenchError, match="codes \\[0, 1, 2, 3, 5, 6, 7\\]"):
        cml_bench.delay_figures(figures)


# DC FIGURES

def dc_states(outputs, currents=None):
    """Six states with the given (outp, outn) and the tail devices' currents."""
    states = {}
    for index, (outp, outn) in enumerate(outputs):
        state = {"v(outp)": outp, "v(outn)": outn, "i(vcc)": -0.036,
                 "v(c1)": 2.5, "v(e1)": 1.4, "v(c2)": 3.0, "v(e2)": 1.2, "v(c3)": 2.0, "v(e3)": 0.5,
                 "@q.t1.qnpn13g2v[ic]": 3e-3, "@q.t2.qnpn13g2[ic]": 1e-3, "@q.t3.qnpn13g2[ic]": 2e-3,
                 "@q.q1.qnpn13g2[ic]": 1e-3, "@q.q2.qnpn13g2v[ic]": 2e-3}
        state.update((currents or {}).get(index, {}))
        states[index] = state
    return states


DEVICES = [Hbt("q1", "npn13G2", "c1", "b1", "e1"), Hbt("q2", "npn13G2V", "c2", "b2", "e2"),
           Hbt("t1", "npn13G2V", "c3", "b3", "e3"), Hbt("t2", "npn13G2", "e1", "b", "0"),
           Hbt("t3", "npn13G2", "e1", "b", "0")]
PATH, GILBERT = [DEVICES[2]], DEVICES[3:]
LEVELS = [(1.55, 1.25), (1.25, 1.55), (1.56, 1.25), (1.25, 1.56), (1.5, 1.3), (1.3, 1.5)]


@pytest.mark.parametrize("narrow", [0, 2])
def test_dc_swing_is_least_and_greatest_over_codes_and_sides(narrow):
    outputs = list(LEVELS)
    outputs[narrow] = (1.50, 1.25)            # outp of that code swings 0.25 V
    figures = cml_bench.dc_figures(dc_states(outputs), DEVICES, PATH, GILBERT)
    swings = [value for name, value in figures if name == "swing_mv"]
    assert swings[0] == pytest.approx(250)
    assert swings[1] == pytest.approx(310)


def test_dc_takes_the_highest_vce_of_each_type_and_ground_as_zero():
    figures = cml_bench.dc_figures(dc_states(LEVELS), DEVICES, PATH, GILBERT)
    assert figure(figures, "vce_npn13g2_v") == pytest.approx(1.4)      # t2 and t3, e1 to ground
    assert figure(figures, "vce_npn13g2v_v") == pytest.approx(1.8)
    assert figure(figures, "icc_ma") == pytest.approx(36)


@pytest.mark.parametrize("first, second", [(0.35, 0.6), (0.6, 0.35)])
def test_dc_takes_the_lowest_vce_of_each_type_over_states_and_devices(first, second):
    # q1's collector drops in state 2, t2's emitter node (e1) rises in state 4
    currents = {2: {"v(c1)": 1.4 + first}, 4: {"v(e1)": 2.5 - second, "v(c1)": 2.5}}
    figures = cml_bench.dc_figures(dc_states(LEVELS, currents), DEVICES, PATH, GILBERT)
    assert figure(figures, "vce_least_npn13g2_v") == pytest.approx(min(first, second))
    assert figure(figures, "vce_least_npn13g2v_v") == pytest.approx(1.5)      # t1, c3 to e3
    assert figure(figures, "vce_npn13g2_v") == pytest.approx(max(1.4, 2.5 - second))


@pytest.mark.parametrize("current, lowest", [(0.99e-4, 1.1), (1e-4, 0.2)])
def test_the_lowest_vce_takes_only_devices_that_conduct(current, lowest):
    # q1 nearly off at a VCE of 0.2 V in state 3; it counts from 0.1 mA
    currents = {3: {"v(c1)": 1.6, "@q.q1.qnpn13g2[ic]": current}}
    figures = cml_bench.dc_figures(dc_states(LEVELS, currents), DEVICES, PATH, GILBERT)
    assert figure(figures, "vce_least_npn13g2_v") == pytest.approx(lowest)


def test_a_type_with_no_conducting_device_fails():
    currents = {state: {"@q.t1.qnpn13g2v[ic]": 1e-6, "@q.q2.qnpn13g2v[ic]": 1e-6} for state in range(6)}
    with pytest.raises(BenchError, match="no npn13G2V carries 0.1 mA in any state"):
        cml_bench.dc_figures(dc_states(LEVELS, currents), DEVICES, PATH, GILBERT)


@pytest.mark.parametrize("state", [1, 4])
def test_dc_tails_are_least_and_greatest_over_states(state):
    currents = {state: {"@q.t1.qnpn13g2v[ic]": 2.5e-3, "@q.t2.qnpn13g2[ic]": 1.5e-3},
                5 - state: {"@q.t1.qnpn13g2v[ic]": 3.4e-3}}
    figures = cml_bench.dc_figures(dc_states(LEVELS, currents), DEVICES, PATH, GILBERT)
    assert [value for name, value in figures if name == "tail_path_ma"] == pytest.approx([2.5, 3.4])
    assert [value for name, value in figures if name == "tail_gilbert_ma"] == pytest.approx([3.0, 3.5])


def test_dc_fails_on_a_value_that_ngspice_did_not_print():
    states = dc_states(LEVELS)
    del states[3]["v(e2)"]
    with pytest.raises(BenchError, match="no number for v\\(e2\\)"):
        cml_bench.dc_figures(states, DEVICES, PATH, GILBERT)


def test_printed_states_must_all_be_there():
    assert cml_bench._sections("state 0\nv(a) = 1.0\nstate 1\nv(a) = 2e-1\n", 2) == {0: {"v(a)": 1.0}, 1: {"v(a)": 0.2}}
    with pytest.raises(BenchError, match="printed states \\[0\\], the bench asked for 2"):
        cml_bench._sections("state 0\nv(a) = 1.0\n", 2)


# EYE

def nrz(bits, unit, delay, high, low_isi, ramp_share=0.2, step=None):
    """A drawn NRZ waveform: a bit that follows an unequal one reaches only high less low_isi."""
    points, previous = [], bits[0]
    for index, bit in enumerate(bits):
        level = (high - (low_isi if bit != previous else 0.0)) * (1 if bit else -1)
        start = delay + index * unit
        points += [(start + ramp_share * unit, level), (start + unit, level)]
        previous = bit
    points = [(0.0, points[0][1])] + points + [(points[-1][0] + 200e-12, points[-1][1])]
    step = step or unit / 100
    return ramp(points, step)


def test_eye_of_a_drawn_waveform_matches_the_worked_figure():
    # Levels of 0.3 V, and 0.25 V for a bit after a change: the eye is 2 x 0.25 V.
    unit = 10e-12
    bits = cml_bench.prbs7(127)
    time, value = nrz(bits, unit, 13e-12, 0.3, 0.05)
    assert cml_bench.eye_opening(time, value, bits, 0.0, unit) == pytest.approx(0.5, abs=1e-9)


def test_eye_of_a_slow_waveform_matches_its_worked_figure():
    # Ramps over the whole unit: the best phase is at the bit's end, where the drawn level holds.
    unit = 10e-12
    bits = cml_bench.prbs7(127)
    time, value = nrz(bits, unit, 4e-12, 0.3, 0.1, ramp_share=0.999)
    assert cml_bench.eye_opening(time, value, bits, 0.0, unit) == pytest.approx(0.4, abs=2e-3)


def test_a_wrong_bit_closes_the_eye():
    unit = 10e-12
    bits = cml_bench.prbs7(127)
    time, value = nrz(bits, unit, 13e-12, 0.3, 0.05)
    sent = list(bits)
    sent[40] = 1 - sent[40]
    # the flipped bit sits at +0.25 V among the zeros, level with the least one
    assert cml_bench.eye_opening(time, value, sent, 0.0, unit) == pytest.approx(0.0, abs=1e-9)


def test_an_eye_needs_ones_and_zeros():
    time, value = ramp([(0, 0.3), (2e-9, 0.3)])
    with pytest.raises(BenchError, match="both ones and zeros"):
        cml_bench.eye_opening(time, value, [1] * 20, 0.0, 10e-12)


def test_an_eye_past_the_waveform_fails():
    unit = 10e-12
    bits = cml_bench.prbs7(127)
    time, value = nrz(bits, unit, 13e-12, 0.3, 0.05)
    short = time < 127 * unit
    with pytest.raises(BenchError, match="the waveform ends"):
        cml_bench.eye_opening(time[short], value[short], bits, 0.0, unit)


def test_prbs7_repeats_after_127_bits_with_64_ones():
    bits = cml_bench.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127][shift:] + bits[:127][:shift] != bits[:127] for shift in range(1, 127))


# RATE SEARCH

def test_an_eye_opens_from_half_the_dc_swing():
    assert cml_bench.eye_opens(0.300, 0.600)
    assert not cml_bench.eye_opens(0.2999, 0.600)


@pytest.mark.parametrize("swing", [0.0, -0.6, float("nan")])
def test_an_output_that_does_not_follow_the_input_fails(swing):
    with pytest.raises(BenchError, match="does not follow the input"):
        cml_bench.eye_opens(0.3, swing)


def search_one(limit):
    best, tried = cml_bench.search_rates(lambda asked: {code: rate <= limit for code, rate in asked.items()}, [3])
    return best[3], tried[3]


@pytest.mark.parametrize("limit, best", [(100.0, 100.0), (99.9, 92.5), (47.5, 47.5), (47.4, 40.0)])
def test_rate_search_on_each_side_of_a_limit(limit, best):
    found, tried = search_one(limit)
    assert found == best
    assert [rate for rate, _ in tried][:2] == [40.0, 100.0]
    assert len(tried) == 1 + cml_bench.RATE_STEPS


def test_rate_search_goes_down_when_the_floor_fails():
    found, tried = search_one(30.0)
    assert found == 28.75
    assert [rate for rate, _ in tried] == [40.0, 25.0, 32.5, 28.75, 30.625]


def test_rate_search_with_nothing_open_gives_none():
    found, _ = search_one(0.0)
    assert found is None


def test_each_code_is_searched_on_its_own_and_a_step_asks_every_code_at_once():
    limits = {0: 150.0, 3: 99.0, 7: 30.0}
    steps = []

    def opens(asked):
        steps.append(dict(asked))
        return {code: rate <= limits[code] for code, rate in asked.items()}

    best, tried = cml_bench.search_rates(opens, sorted(limits))
    assert best == {0: 145.0, 3: 92.5, 7: 28.75}
    assert len(steps) == 1 + cml_bench.RATE_STEPS
    assert steps[0] == {0: 40.0, 3: 40.0, 7: 40.0}
    assert steps[1] == {0: 100.0, 3: 100.0, 7: 25.0}
    assert [rate for rate, _ in tried[3]] == [40.0, 100.0, 70.0, 85.0, 92.5]


def test_a_step_that_leaves_out_a_code_fails():
    with pytest.raises(BenchError, match="results for codes \\[0\\], asked for \\[0, 1\\]"):
        cml_bench.search_rates(lambda asked: {0: True}, [0, 1])


@pytest.mark.parametrize("low_code", [2, 5])
def test_the_least_rate_over_codes_names_its_code(low_code):
    best = {code: 115.0 for code in range(8)}
    best[low_code] = 100.0
    best[7 - low_code] = 107.5
    figures = cml_bench.rate_figures(best, {code: 0.58 for code in range(8)})
    assert figure(figures, "max_gbps") == 100.0
    assert figure(figures, "max_code") == low_code
    assert figure(figures, f"rate{7 - low_code}_gbps") == 107.5
    assert figure(figures, "dc_diff4_mv") == pytest.approx(580)


def test_codes_tied_at_the_least_rate_give_the_lowest_code():
    best = {code: 130.0 if code in (0, 7) else 115.0 for code in range(8)}
    figures = cml_bench.rate_figures(best, {code: 0.58 for code in range(8)})
    assert (figure(figures, "max_gbps"), figure(figures, "max_code")) == (115.0, 1)


def test_a_code_whose_eye_never_opens_fails():
    best = {code: 115.0 for code in range(8)}
    best[6] = None
    with pytest.raises(BenchError, match="no eye opened at code 6"):
        cml_bench.rate_figures(best, {code: 0.58 for code in range(8)})


def test_a_code_without_a_dc_swing_fails():
    with pytest.raises(BenchError, match="DC swings for codes \\[0\\], rates for \\[0, 1\\]"):
        cml_bench.rate_figures({0: 100.0, 1: 100.0}, {0: 0.58})


def test_the_rate_bench_takes_the_dc_levels_in_its_first_step_only(monkeypatch):
    calls = []

    def fake_run(corner, code, rate, levels=False):
        calls.append((code, rate, levels))
        return (0.3 if rate <= 60 + 10 * code else 0.2), (0.58 if levels else None)

    monkeypatch.setattr(cml_bench, "rate_run", fake_run)
    figures = dict(cml_bench.rate(corner=None, workers=3))
    assert sorted((code, rate) for code, rate, levels in calls if levels) == [(code, 40.0) for code in range(8)]
    assert len(calls) == 8 * (1 + cml_bench.RATE_STEPS)
    assert figures["max_gbps"] == 55.0 and figures["max_code"] == 0
    assert figures["rate7_gbps"] == 130.0
    assert figures["eye7_mv_at_130"] == pytest.approx(300)


# ENVIRONMENT AND FILES

def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "25",
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_corner_from_the_environment(tmp_path):
    corner = cml_bench.corner_from_environment(environment(tmp_path))
    assert (corner.vdd, corner.vddl, corner.temp) == (3.3, 1.2, "25")


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_VDDL": None}, "did not set SIGNOFF_VDDL"),
    ({"SIGNOFF_VDD": "3.3V"}, "supplies not numbers: SIGNOFF_VDD '3.3V'"),
    ({"SIGNOFF_VDD": "nan"}, "supplies not numbers: SIGNOFF_VDD 'nan'"),
    ({"SIGNOFF_VDDL": "inf"}, "supplies not numbers: SIGNOFF_VDD '3.3', SIGNOFF_VDDL 'inf'"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no file /nonexistent/cells.spice"),
])
def test_a_missing_or_garbled_environment_fails(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        cml_bench.corner_from_environment(environment(tmp_path, **changes))


@pytest.mark.parametrize("bench", ["dc", "delay"])
def test_a_netlist_that_is_not_text_exits_2(tmp_path, monkeypatch, capsys, bench):
    values = environment(tmp_path)
    (tmp_path / "cells.spice").write_bytes(b"* cells\n\xff\xfe\x00\n")
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    assert cml_bench.main([bench]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"cml_bench {bench}: {tmp_path / 'cells.spice'}: netlist is not text (byte 8")
    assert "Traceback" not in err


def test_wrdata_columns_are_read_and_checked(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 5\n1e-12 2 1e-12 6\n")
    time, columns = cml_bench.read_columns(path, 2)
    assert list(time) == [0, 1e-12] and list(columns[1]) == [5, 6]
    with pytest.raises(BenchError, match="4 columns, the bench wrote 6"):
        cml_bench.read_columns(path, 3)
    path.write_text("0 1 0 nan\n1e-12 2 1e-12 6\n")
    with pytest.raises(BenchError, match="not a number"):
        cml_bench.read_columns(path, 2)
    path.write_text("0 1 0 x\n")
    with pytest.raises(BenchError, match="cannot read"):
        cml_bench.read_columns(path, 2)
    with pytest.raises(BenchError, match="cannot read"):
        cml_bench.read_columns(tmp_path / "none.txt", 2)


# AGAINST NGSPICE

def typical(tmp_path, case):
    """The tt corner with the kit's HBT and resistor models, for a case netlist."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f".lib {models / 'cornerHBT.lib'} hbt_typ", f".lib {models / 'cornerRES.lib'} res_typ",
                                 ".temp 25", ".param vdd=3.3", ".param vddl=1.2", ""]))
    return cml_bench.Corner("tt", 3.3, 1.2, "25", header, CASES / case, tmp_path / "run")


def test_vce_of_the_dc_bench_against_ngspice_operating_point(tmp_path):
    corner = typical(tmp_path, "small_cml.spice")
    figures = cml_bench.dc(corner)
    vce = figure(figures, "vce_npn13g2v_v")

    # ngspice's own printout of the tail device, at the last state of the bench
    deck = (tmp_path / "run" / "dc" / "run.sp").read_text().replace(".endc", "show q.xdut.xp.xqt.qnpn13g2v\n.endc")
    text = spice.run(tmp_path / "show", deck, "show")
    vbe = float(re.findall(r"^\s*vbe\s+(\S+)", text, re.M)[-1])
    vbc = float(re.findall(r"^\s*vbc\s+(\S+)", text, re.M)[-1])
    current = float(re.findall(r"^\s*ic\s+(\S+)", text, re.M)[-1])
    # ngspice prints the junctions inside the series resistances, which drop under
    # a millivolt at this current
    assert current < 1e-6
    assert vce == pytest.approx(vbe - vbc, abs=1e-3)
    assert 2.4 < vce < 2.9


def test_delay_of_the_bench_against_ngspice_measure(tmp_path):
    corner = typical(tmp_path, "buffer_cml.spice")
    devices = cml_bench.hbts(corner.netlist.read_text())
    run = cml_bench.delay_run(corner, 0, devices)

    # ngspice's own measure of the last output crossing in each window
    rise_window = f"from={cml_bench.RISE_AT - cml_bench.EDGE:g} to={cml_bench.FALL_AT - cml_bench.EDGE:g}"
    fall_window = f"from={cml_bench.FALL_AT - cml_bench.EDGE:g} to={cml_bench.STOP:g}"
    measures = "\n".join([
        "let din = v(inp)-v(inn)", "let dout = v(outp)-v(outn)",
        f"meas tran in_rise when din=0 cross=1 {rise_window}",
        f"meas tran out_rise when dout=0 cross=last {rise_window}",
        f"meas tran in_fall when din=0 cross=1 {fall_window}",
        f"meas tran out_fall when dout=0 cross=last {fall_window}"])
    deck = (tmp_path / "run" / "delay_code0" / "run.sp").read_text()
    deck = re.sub(r"^wrdata .*$", measures, deck, flags=re.M)
    text = spice.run(tmp_path / "measure", deck, "measure")
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    assert run["rise"] == pytest.approx(found["out_rise"] - found["in_rise"], abs=0.02e-12)
    assert run["fall"] == pytest.approx(found["out_fall"] - found["in_fall"], abs=0.02e-12)
    assert abs(run["rise"] - run["fall"]) > 0.2e-12       # the edges differ, so a swap would show
    assert run["crossings"] == 1


def test_the_rate_bench_step_against_a_finer_step(tmp_path):
    # The rate bench's largest step is one UI over STEPS_PER_UI (20). On this case at
    # 100 Gb/s it gives the eye of a run at 50 steps per UI within 0.5 % of the DC swing,
    # where 10 steps per UI would be 1.3 % off.
    coarse = typical(tmp_path / "coarse", "slow_buffer_cml.spice")
    fine = typical(tmp_path / "fine", "slow_buffer_cml.spice")
    opening, swing = cml_bench.rate_run(coarse, 0, 100.0, levels=True)
    reference, _ = cml_bench.rate_run(fine, 0, 100.0, steps_per_ui=50)
    assert 0.3 < opening / swing < 0.6          # a partly closed eye, where the step matters
    assert opening == pytest.approx(reference, abs=0.005 * swing)


def test_a_state_with_the_logic_off_is_the_end_of_a_vddl_sweep():
    corner = cml_bench.Corner("fast", 3.465, 1.32, "125", None, None, None)
    on = cml_bench._state_lines(2, (7, True, True), corner, ["v(a)", "@q.x.q[ic]"])
    off = cml_bench._state_lines(5, (0, False, False), corner, ["v(a)", "@q.x.q[ic]"])
    assert "op" in on and not any(line.startswith("dc ") for line in on)
    assert on[-1] == "print v(vddl) v(outp) v(outn) i(vcc) v(a) @q.x.q[ic]"
    assert "dc vddl 1.32 0 -0.11" in off and "op" not in off
    assert off[-1] == "print v(vddl)[last] v(outp)[last] v(outn)[last] i(vcc)[last] v(a)[last] @q.x.q[ic]"
    assert cml_bench._sections("state 0\nv(outp)[last] = 1.5\n", 1) == {0: {"v(outp)": 1.5}}


def test_lowest_vce_of_the_dc_bench_against_a_hand_figure(tmp_path):
    corner = typical(tmp_path, "small_cml.spice")
    lowest = figure(cml_bench.dc(corner), "vce_least_npn13g2v_v")

    # The diode-connected npn13G2V is the only one that conducts, so its VCE is its VBE at
    # about 1 mA, which a hand estimate puts at 0.7 to 1.0 V. It is also compared with its
    # own node, printed in one more operating point.
    deck = (tmp_path / "run" / "dc" / "run.sp").read_text()
    deck = deck.replace(".endc", "op\nprint v(xdut.d2) @q.xdut.xqd2.qnpn13g2v[ic]\n.endc")
    text = spice.run(tmp_path / "node", deck, "node")
    node = float(re.findall(r"^v\(xdut.d2\) = (\S+)", text, re.M)[-1])
    current = float(re.findall(r"^@q.xdut.xqd2.qnpn13g2v\[ic\] = (\S+)", text, re.M)[-1])
    assert 0.5e-3 < current < 2e-3
    assert 0.7 < lowest < 1.0
    assert lowest == pytest.approx(node, abs=1e-4)


def test_the_vddl_sweep_reaches_the_operating_point_of_a_cold_start(tmp_path, monkeypatch):
    swept = cml_bench.dc(typical(tmp_path / "sweep", "small_cml.spice"))

    def cold_start(index, state, corner, probes):
        code, logic, high = state
        vddl = corner.vddl if logic else 0.0
        return [f"alter vddl dc={vddl:g}", cml_bench._code_lines(code, vddl), cml_bench._input_lines(high), "op",
                f"echo state {index}", "print " + " ".join(["v(vddl)", "v(outp)", "v(outn)", "i(vcc)"] + probes)]

    monkeypatch.setattr(cml_bench, "_state_lines", cold_start)
    cold = cml_bench.dc(typical(tmp_path / "cold", "small_cml.spice"))
    assert [name for name, _ in swept] == [name for name, _ in cold]
    for (name, value), (_, reference) in zip(swept, cold):
        assert value == pytest.approx(reference, rel=1e-6, abs=1e-9), name
