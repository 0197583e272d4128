import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from hilint import netlist, spice, textfile

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "bench" / "cml_delay"
CELL = "cml_delay"
PORTS = ["vcc", "vddl", "0", "inp", "inn", "c0", "c1", "c2", "outp", "outn"]
HBT_TYPES = {"npn13g2": "npn13G2", "npn13g2v": "npn13G2V"}
KIT_DEVICES = {"rppd", "rsil", "rhigh", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
               "cap_cmim", "cap_rfcmim", "ptap1", "ntap1"}
INPUT_SWING = 0.3                     # V under VCC, at the low input level
CODES = range(8)
EDGE = 10e-12                         # input ramp of the delay bench
RISE_AT, FALL_AT, STOP = 100e-12, 400e-12, 700e-12
RATE_FIRST = 40.0                     # Gb/s, the specification's floor
RATE_LOW, RATE_HIGH = 10.0, 160.0     # the bisection never leaves these
RATE_STEPS = 4
LEAD_BITS = 8
EYE_SPAN = 50e-12                     # latest sampling point after a bit starts, beyond one UI
SAMPLES_PER_UI = 50                   # sampling phases of the eye
STEPS_PER_UI = 20                     # the rate bench's largest transient step is one UI over this


class BenchError(RuntimeError):
    pass


# NETLIST

@dataclass(frozen=True)
class Hbt:
    path: str                         # instance path as ngspice names it, e.g. xdut.xin.xqt
    kind: str                         # npn13G2 or npn13G2V
    collector: str
    base: str
    emitter: str

    @property
    def probe(self):
        """ngspice's name of the model's inner transistor."""
        return f"@q.{self.path}.q{self.kind.lower()}"


def subcircuits(text):
    """Every .subckt as name -> (ports, [(instance, nets, model)]), names in lower case."""
    return netlist.subcircuits(text, BenchError, "netlist")


def hbts(text, top=CELL, nets=PORTS, prefix="xdut"):
    """Every npn13G2 and npn13G2V under the top cell, with nets as ngspice names them."""
    cells = subcircuits(text)
    if top not in cells:
        raise BenchError(f"netlist: no subcircuit {top}")
    ports = cells[top][0]
    if len(ports) != len(nets):
        raise BenchError(f"netlist: {top} has {len(ports)} ports, the bench connects {len(nets)}")
    found = []
    _walk(cells, top, dict(zip(ports, nets)), prefix, found, [top])
    for kind in HBT_TYPES.values():
        if not any(device.kind == kind for device in found):
            raise BenchError(f"netlist: no {kind} under {top}")
    return found


def _walk(cells, name, mapping, prefix, found, stack):
    def node(net):
        if net in mapping:
            return mapping[net]
        return "0" if net in ("0", "gnd!") else f"{prefix}.{net}"

    for instance, nets, model in cells[name][1]:
        path = f"{prefix}.{instance}"
        if model in HBT_TYPES:
            if len(nets) < 3:
                raise BenchError(f"netlist: {path} has {len(nets)} terminals")
            collector, base, emitter = (node(net) for net in nets[:3])
            found.append(Hbt(path, HBT_TYPES[model], collector, base, emitter))
        elif model.startswith("npn") or model.startswith("pnp"):
            raise BenchError(f"netlist: {path} is a {model}, which no limit covers")
        elif model in cells:
            if model in stack:
                raise BenchError(f"netlist: {model} calls itself")
            ports = cells[model][0]
            if len(ports) != len(nets):
                raise BenchError(f"netlist: {path} gives {model} {len(nets)} nets for {len(ports)} ports")
            _walk(cells, model, dict(zip(ports, (node(net) for net in nets))), path, found, stack + [model])
        elif instance.startswith("x") and model not in KIT_DEVICES:
            raise BenchError(f"netlist: {path} calls {model}, which is neither a subcircuit here nor a kit device")


def tails(devices):
    """Tail devices by connection: the lowest device of a stack whose collector takes the
    emitters of exactly two npn13G2. An npn13G2V tail feeds a path stage, an npn13G2 tail
    a Gilbert segment."""
    emitters, collectors = {}, {device.collector for device in devices}
    for device in devices:
        if device.kind == "npn13G2":
            emitters.setdefault(device.emitter, []).append(device)
    found = [device for device in devices
             if len(emitters.get(device.collector, [])) == 2 and device.emitter not in collectors]
    path = [device for device in found if device.kind == "npn13G2V"]
    gilbert = [device for device in found if device.kind == "npn13G2"]
    if not path:
        raise BenchError("netlist: no path-stage tail (an npn13G2V under a pair of npn13G2)")
    if not gilbert:
        raise BenchError("netlist: no Gilbert segment tail (an npn13G2 under a pair of npn13G2)")
    return path, gilbert


# WAVEFORMS

def crossings(time, value, start, stop):
    """Times at which value changes sign inside [start, stop], by linear interpolation."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise BenchError("waveform: fewer than two points, or time and value of unequal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise BenchError("waveform: a point that is not a number")
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"waveform: window {start:g} to {stop:g} s outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    found, previous = [], None
    for index in numpy.flatnonzero(v):
        if previous is not None and (v[previous] > 0) != (v[index] > 0):
            if index == previous + 1:
                a, b = v[previous], v[index]
                found.append(t[previous] - a * (t[index] - t[previous]) / (b - a))
            else:
                found.append(t[previous + 1])     # the first sample at exactly zero
        previous = index
    return found


def edge_delay(time, output, input_, start, stop):
    """Last output crossing less the input crossing inside the window, and the output's crossing count."""
    inputs = crossings(time, input_, start, stop)
    outputs = crossings(time, output, start, stop)
    if len(inputs) != 1:
        raise BenchError(f"waveform: the input crosses {len(inputs)} times between {start:g} and {stop:g} s")
    if not outputs:
        raise BenchError(f"waveform: the output does not cross between {start:g} and {stop:g} s")
    return outputs[-1] - inputs[0], len(outputs)


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from a fixed seed."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def eye_opening(time, value, bits, start, unit, span=EYE_SPAN, samples=SAMPLES_PER_UI):
    """Best vertical opening over sampling phases: least 'one' less greatest 'zero'.

    Bit n is sent from start + n * unit. The phase runs from 0 to span + unit after
    each bit's start, so the output's delay need not be known; a wrong alignment of
    a pseudo-random sequence gives a closed eye."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    bits = list(bits)
    if 1 not in bits or 0 not in bits:
        raise BenchError("eye: the sequence needs both ones and zeros")
    if time.size < 2 or time.size != value.size or not numpy.all(numpy.isfinite(value)):
        raise BenchError("eye: waveform missing or not a number")
    last = start + (len(bits) - 1) * unit + span + unit
    if start < time[0] or last > time[-1]:
        raise BenchError(f"eye: samples run to {last:g} s, the waveform ends at {time[-1]:g} s")
    ones = numpy.array([bit == 1 for bit in bits])
    starts = start + unit * numpy.arange(len(bits))
    best = -math.inf
    steps = int(round((span + unit) / unit * samples))
    for step in range(steps):
        sampled = numpy.interp(starts + step * unit / samples, time, value)
        best = max(best, sampled[ones].min() - sampled[~ones].max())
    return best


# BENCH DECKS

@dataclass
class Corner:
    name: str
    vdd: float
    vddl: float
    temp: str
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environ=os.environ):
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise BenchError(f"sign-off did not set {', '.join(missing)}")
    try:
        vdd, vddl = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_VDDL"])
    except ValueError:
        vdd = vddl = math.nan
    if not (math.isfinite(vdd) and math.isfinite(vddl)):
        raise BenchError(f"supplies not numbers: SIGNOFF_VDD {environ['SIGNOFF_VDD']!r}, "
                         f"SIGNOFF_VDDL {environ['SIGNOFF_VDDL']!r}")
    corner = Corner(environ["SIGNOFF_CORNER"], vdd, vddl, environ["SIGNOFF_TEMP"],
                    Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return corner


def _deck(template, corner, **fields):
    text = (BENCHES / template).read_text()
    return text.format(header=corner.header, netlist=corner.netlist, vdd=corner.vdd, vddl=corner.vddl,
                       cell=CELL, swing=INPUT_SWING, **fields)


def _bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def _code_lines(code, vddl):
    return "\n".join(f"alter vc{bit} dc={value * vddl:g}" for bit, value in enumerate(_bits(code)))


def _input_lines(high):
    return f"alter vinp dc={0 if high else INPUT_SWING:g}\nalter vinn dc={INPUT_SWING if high else 0:g}"


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def _vce(device):
    return f"{_voltage(device.collector)}-{_voltage(device.emitter)}"


LAST = "[last]"                       # index of a sweep's last point, taken off the printed names
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$", re.I)


def _sections(text, count):
    """The name = value lines that follow each 'state N' marker."""
    states, current = {}, None
    for line in text.splitlines():
        marker = re.match(r"^state (\d+)$", line.strip())
        if marker:
            current = int(marker.group(1))
            states[current] = {}
            continue
        match = VALUE.match(line)
        if match and current is not None:
            states[current][match.group(1).lower().removesuffix(LAST)] = float(match.group(2))
    if sorted(states) != list(range(count)):
        raise BenchError(f"ngspice printed states {sorted(states)}, the bench asked for {count}")
    return states


# DC

CONDUCTING = 1e-4                     # A, least collector current of a device whose lowest VCE is printed
SWEEP_STEPS = 12                      # VDDL steps down to 0 V in the states with the logic off
DC_STATES = [(0, True, True), (0, True, False), (7, True, True), (7, True, False), (0, False, True), (0, False, False)]


def _state_lines(index, state, corner, probes):
    """Control lines of one DC state, ending in its printout.

    With VDDL and the code at 0 V the state is the last point of a sweep of VDDL down
    from its corner value, because a cold start there failed to converge on one
    extraction of the block (fast corner, 125 C), while the sweep reaches the same
    operating point."""
    code, logic, high = state
    if logic:
        lines = [f"alter vddl dc={corner.vddl:g}", _code_lines(code, corner.vddl), _input_lines(high), "op",
                 f"echo state {index}"]
        last = ""
    else:
        lines = [f"alter vddl dc={corner.vddl:g}", _code_lines(code, 0.0), _input_lines(high),
                 f"dc vddl {corner.vddl:g} 0 {-corner.vddl / SWEEP_STEPS:g}", "let last = length(v(vddl)) - 1",
                 f"echo state {index}"]
        last = LAST
    voltages = ["v(vddl)", "v(outp)", "v(outn)", "i(vcc)"] + probes
    lines += [f"print {' '.join(name if name.startswith('@') else name + last for name in voltages[start:start + 20])}"
              for start in range(0, len(voltages), 20)]
    return lines


def dc(corner):
    text = textfile.read(corner.netlist, BenchError, "netlist")
    devices = hbts(text)
    path_tails, gilbert_tails = tails(devices)
    probes = []
    for device in devices:
        probes += [_voltage(device.collector), _voltage(device.emitter)]
    probes += [f"{device.probe}[ic]" for device in devices]
    probes = list(dict.fromkeys(probe for probe in probes if probe != "0"))
    steps = []
    for index, state in enumerate(DC_STATES):
        steps += _state_lines(index, state, corner, probes)
    deck = _deck("dc.sp", corner, control="\n".join(steps))
    states = _sections(spice.run(corner.folder / "dc", deck, f"dc at {corner.name}"), len(DC_STATES))
    for index, (_, logic, _) in enumerate(DC_STATES):
        wanted = corner.vddl if logic else 0.0
        if not abs(states[index].get("v(vddl)", math.nan) - wanted) < 1e-6:
            raise BenchError(f"dc: state {index} ran at VDDL {states[index].get('v(vddl)')}, not {wanted:g} V")
    return dc_figures(states, devices, path_tails, gilbert_tails)


def dc_figures(states, devices, path_tails, gilbert_tails):
    """Figures of the DC states, each a dict of what ngspice printed, in DC_STATES order."""
    def value(state, name):
        if name == "0":
            return 0.0
        key = name.lower()
        if key not in state or not math.isfinite(state[key]):
            raise BenchError(f"dc: ngspice printed no number for {name}")
        return state[key]

    if len(states) != len(DC_STATES):
        raise BenchError(f"dc: {len(states)} states, the bench runs {len(DC_STATES)}")
    highest, lowest = {}, {}
    for kind in HBT_TYPES.values():
        vce = [(value(state, _voltage(device.collector)) - value(state, _voltage(device.emitter)),
                value(state, f"{device.probe}[ic]"))
               for state in states.values() for device in devices if device.kind == kind]
        highest[kind] = max(voltage for voltage, _ in vce)
        conducting = [voltage for voltage, current in vce if current >= CONDUCTING]
        if not conducting:
            raise BenchError(f"dc: no {kind} carries {CONDUCTING * 1e3:g} mA in any state")
        lowest[kind] = min(conducting)
    swings = []
    for code in (0, 7):
        high, low = (states[index] for index, state in enumerate(DC_STATES) if state[0] == code and state[1])
        for side in ("v(outp)", "v(outn)"):
            swings.append(abs(value(high, side) - value(low, side)))
    path = [value(state, f"{device.probe}[ic]") for state in states.values() for device in path_tails]
    gilbert = [sum(value(state, f"{device.probe}[ic]") for device in gilbert_tails) for state in states.values()]
    supply = [-value(state, "i(vcc)") for state in states.values()]
    return [("vce_npn13g2_v", highest["npn13G2"]), ("vce_npn13g2v_v", highest["npn13G2V"]),
            ("vce_least_npn13g2_v", lowest["npn13G2"]), ("vce_least_npn13g2v_v", lowest["npn13G2V"]),
            ("swing_mv", min(swings) * 1e3), ("swing_mv", max(swings) * 1e3),
            ("tail_path_ma", min(path) * 1e3), ("tail_path_ma", max(path) * 1e3),
            ("tail_gilbert_ma", min(gilbert) * 1e3), ("tail_gilbert_ma", max(gilbert) * 1e3),
            ("icc_ma", max(supply) * 1e3), ("path_tails", len(path_tails)), ("gilbert_tails", len(gilbert_tails)),
            ("npn13g2_count", sum(device.kind == "npn13G2" for device in devices)),
            ("npn13g2v_count", sum(device.kind == "npn13G2V" for device in devices))]


# WAVEFORM FILES

def read_columns(path, count):
    """wrdata output: a time column before each of count vectors."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[1]} columns, the bench wrote {2 * count}")
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path}: a value that is not a number")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def _pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def run_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


# DELAY

def delay_run(corner, code, devices):
    folder = corner.folder / f"delay_code{code}"
    falling = [(0, INPUT_SWING), (RISE_AT, INPUT_SWING), (RISE_AT + EDGE, 0), (FALL_AT, 0),
               (FALL_AT + EDGE, INPUT_SWING)]
    rising = [(time, INPUT_SWING - value) for time, value in falling]
    vectors = ["v(outp)-v(outn)", "v(inp)-v(inn)"] + [_vce(device) for device in devices]
    control = "\n".join([_code_lines(code, corner.vddl), f"tran 0.1p {STOP:g} 0 0.2p",
                         f"wrdata {folder / 'wave.txt'} {' '.join(vectors)}"])
    deck = _deck("transient.sp", corner, inp_drop=_pwl(falling), inn_drop=_pwl(rising), control=control)
    spice.run(folder, deck, f"delay at {corner.name}, code {code}")
    time, columns = read_columns(folder / "wave.txt", len(vectors))
    output, input_ = columns[0], columns[1]
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"delay at {corner.name}, code {code}: the run stops at {time[-1]:g} s")
    rise, rise_count = edge_delay(time, output, input_, RISE_AT - EDGE, FALL_AT - EDGE)
    fall, fall_count = edge_delay(time, output, input_, FALL_AT - EDGE, time[-1])
    vce = {}
    for device, column in zip(devices, columns[2:]):
        vce[device.kind] = max(vce.get(device.kind, -math.inf), float(column.max()))
    return {"rise": rise, "fall": fall, "crossings": max(rise_count, fall_count), "vce": vce}


def delay_figures(runs):
    """Figures of one run per code, codes in order: delay per code, steps, range and crossings."""
    if sorted(runs) != list(CODES):
        raise BenchError(f"delay: runs for codes {sorted(runs)}, not 0 to 7")
    figures = []
    for code in CODES:
        run = runs[code]
        figures += [(f"delay{code}_rise_ps", run["rise"] * 1e12), (f"delay{code}_fall_ps", run["fall"] * 1e12),
                    (f"delay{code}_ps", (run["rise"] + run["fall"]) / 2 * 1e12)]
    for code in list(CODES)[1:]:
        step = min(runs[code][edge] - runs[code - 1][edge] for edge in ("rise", "fall"))
        figures.append((f"step{code}_ps", step * 1e12))
    span = min(runs[7][edge] - runs[0][edge] for edge in ("rise", "fall"))
    figures.append(("range_ps", span * 1e12))
    figures.append(("crossings_max", max(run["crossings"] for run in runs.values())))
    for kind, name in (("npn13G2", "vce_npn13g2_v"), ("npn13G2V", "vce_npn13g2v_v")):
        figures.append((name, max(run["vce"][kind] for run in runs.values())))
    return figures


def delay(corner, workers):
    devices = hbts(textfile.read(corner.netlist, BenchError, "netlist"))
    jobs = [lambda code=code: (code, delay_run(corner, code, devices)) for code in CODES]
    return delay_figures(dict(run_all(jobs, workers)))


# RATE

def rate_run(corner, code, rate, levels=False, steps_per_ui=STEPS_PER_UI):
    """Eye opening of one PRBS7 run, and with levels the DC differential swing at the code."""
    unit = 1e-9 / rate
    bits = prbs7(LEAD_BITS + 127)
    ramp = unit / 4
    points, level = [(0, INPUT_SWING * (1 - bits[0]))], bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            start = index * unit
            points += [(start, INPUT_SWING * (1 - level)), (start + ramp, INPUT_SWING * (1 - bit))]
            level = bit
    stop = len(bits) * unit + EYE_SPAN + unit
    inn = [(time, INPUT_SWING - value) for time, value in points]
    folder = corner.folder / f"rate_code{code}_{rate:g}"
    step = unit / steps_per_ui
    control = [_code_lines(code, corner.vddl), f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
               f"wrdata {folder / 'wave.txt'} v(outp)-v(outn)"]
    if levels:
        control += [_input_lines(True), "op", "echo state 0", "print v(outp)-v(outn)",
                    _input_lines(False), "op", "echo state 1", "print v(outp)-v(outn)"]
    deck = _deck("transient.sp", corner, inp_drop=_pwl(points), inn_drop=_pwl(inn), control="\n".join(control))
    text = spice.run(folder, deck, f"rate at {corner.name}, code {code}, {rate:g} Gb/s")
    swing = None
    if levels:
        states = _sections(text, 2)
        high, low = (state.get("v(outp)-v(outn)") for state in states.values())
        if high is None or low is None:
            raise BenchError(f"rate: ngspice printed no DC level at code {code}")
        swing = high - low
    time, (value,) = read_columns(folder / "wave.txt", 1)
    opening = eye_opening(time, value, bits[LEAD_BITS:], LEAD_BITS * unit, unit)
    return opening, swing


def eye_name(code, rate):
    """The printed name of a code's eye opening at a rate, with p for the decimal point."""
    return f"eye{code}_mv_at_{rate:g}".replace(".", "p")


def eye_opens(opening, swing):
    """An eye opens when it is at least half the DC differential swing."""
    if not swing > 0:
        raise BenchError(f"rate: the DC differential swing is {swing:g} V, so the output does not follow the input")
    return opening >= swing / 2


def search_rates(opens, codes, first=RATE_FIRST, low=RATE_LOW, high=RATE_HIGH, steps=RATE_STEPS):
    """Each code's highest rate that opens, from a fixed count of bisection steps.

    opens takes {code: rate} and gives {code: opened}, so that the codes of one
    step can run together. Returns {code: rate or None} and {code: [(rate, opened)]}."""
    bounds = {code: [low, high] for code in codes}
    best = {code: None for code in codes}
    tried = {code: [] for code in codes}
    asked = {code: first for code in codes}
    for _ in range(steps + 1):
        results = opens(asked)
        if set(results) != set(asked):
            raise BenchError(f"rate: results for codes {sorted(results)}, asked for {sorted(asked)}")
        for code, value in asked.items():
            tried[code].append((value, results[code]))
            if results[code]:
                best[code], bounds[code][0] = value, value
            else:
                bounds[code][1] = value
        asked = {code: (bounds[code][0] + bounds[code][1]) / 2 for code in codes}
    return best, tried


def rate_figures(best, swings):
    """Each code's highest rate and DC swing, and the least rate over the codes with the lowest code at it."""
    closed = [code for code, value in sorted(best.items()) if value is None]
    if closed:
        raise BenchError(f"rate: no eye opened at code {', '.join(map(str, closed))} down to {RATE_LOW:g} Gb/s")
    if set(swings) != set(best):
        raise BenchError(f"rate: DC swings for codes {sorted(swings)}, rates for {sorted(best)}")
    least = min(best.values())
    figures = [(f"dc_diff{code}_mv", swings[code] * 1e3) for code in sorted(swings)]
    figures += [(f"rate{code}_gbps", best[code]) for code in sorted(best)]
    return figures + [("max_gbps", least), ("max_code", min(code for code, value in best.items() if value == least))]


def rate(corner, workers):
    """Every code's search, the codes of one step in parallel; the first step also takes the DC levels."""
    eyes, swings = [], {}

    def opens(asked):
        levels = not swings
        jobs = [lambda code=code, value=value: (code, value, rate_run(corner, code, value, levels))
                for code, value in asked.items()]
        results = {}
        for code, value, (opening, swing) in run_all(jobs, workers):
            if levels:
                swings[code] = swing
            eyes.append((eye_name(code, value), opening * 1e3))
            results[code] = eye_opens(opening, swings[code])
        return results

    best, _ = search_rates(opens, CODES)
    return eyes + rate_figures(best, swings)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hilint.cml_bench",
                                     description="Benches of the CML delay, run by sign-off once per corner.")
    parser.add_argument("bench", choices=["dc", "delay", "rate"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        if args.bench == "dc":
            figures = dc(corner)
        elif args.bench == "delay":
            figures = delay(corner, args.jobs)
        else:
            figures = rate(corner, args.jobs)
    except (BenchError, spice.SpiceError) as error:
        print(f"cml_bench {args.bench}: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
