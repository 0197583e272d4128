import argparse
import functools
import itertools
import json
import re
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from hilint import kit, lef, liberty, outpath, spice
from hilint.library import CELLS, CONDITIONS, FUNCTIONS, INDEX_PEERS, KIT_PEERS

ROOT = Path(__file__).resolve().parent.parent
SLEW_LOW, SLEW_HIGH = 0.2, 0.8        # slew thresholds, as a share of the swing
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
DATASHEET_POINT = (1, 1)              # kit's second slew and second load index
START = 50e-12                        # input edge starts here
SEED = 1
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
TIMED = ("tin", "tout", "tlow", "thigh", "qdd", "qin", "idd", "vend")   # measures of an arc's edge
UNTIMED = ("qdd", "qin", "idd", "vend")                                # of a select's edge
# An edge has settled where its VDD current at the window's end, less the final state's leakage,
# times VDD and the window, is at most SETTLED_SHARE of the edge's energy or SETTLED_FLOOR (J).
SETTLED_SHARE = 0.01
SETTLED_FLOOR = 1e-17
STRETCHES = 3             # an edge not settled is run again with its window doubled, at most this many times


CharacteriseError = spice.SpiceError


class Unsettled(CharacteriseError):
    """The VDD current has not fallen to the final state's leakage by the window's end."""


# INPUT EDGE

def ramp_duration(slew):
    """0 % to 100 % time of a straight ramp whose 20 % to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def ramp(slew, vdd, rising, start=START):
    """PWL points (s, V) of a straight ramp from one rail to the other."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (start, low), (start + ramp_duration(slew), high)]


# FUNCTIONS

def evaluate(function, values):
    """Value (0 or 1) of a Liberty function such as "!(A&B)|C" for the given pin values."""
    expression = re.sub(r"[A-Za-z_]\w*", lambda match: f"_{match.group(0)}", function)
    expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    scope = {f"_{name}": bool(value) for name, value in values.items()}
    try:
        return int(bool(eval(expression, {"__builtins__": {}}, scope)))
    except Exception as error:
        raise CharacteriseError(f"cannot evaluate function {function!r}: {error}") from None


def arcs(functions, inputs):
    """Each (input, output, sense, side states), where a side state sets every other input
    so that the output follows the input."""
    found = []
    for output, function in functions.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            states, senses = [], set()
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low != high:
                    states.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if states:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append((pin, output, sense, states))
    return found


def when(values):
    return "&".join(name if value else f"!{name}" for name, value in values.items())


def slowest(candidates):
    """The (state, measurement) whose delay is greatest; the first of equals."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1]["delay"] > best[1]["delay"]:
            best = candidate
    return best


def codes(names):
    """Each state of the select pins in code order; names run from the most significant."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def select_states(name, functions, inputs, found):
    """Each (select pin, output, state of the other inputs) in which a select of the cell
    moves alone. found is the cell's arcs, in which no select may appear."""
    selects = CONDITIONS.get(name, [])
    if not selects:
        return []
    missing = [pin for pin in selects if pin not in inputs]
    if missing:
        raise CharacteriseError(f"{name}: select {missing[0]} is no input of the cell")
    timed = [pin for pin, *_ in found if pin in selects]
    if timed:
        raise CharacteriseError(f"{name}: select {timed[0]} moves an output, so its state is no condition")
    if len(functions) != 1:
        raise CharacteriseError(f"{name}: a cell with select pins must have one output, not {len(functions)}")
    (output,) = functions
    states = []
    for pin in selects:
        others = [other for other in inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            states.append((pin, output, dict(zip(others, bits))))
    return states


# DECKS

@dataclass
class Job:
    cell: str
    corner: dict
    folder: Path
    deck: str
    names: list
    where: str


def _header(cell, corner, netlist, title):
    lines = [f"* {title}"]
    lines += kit.model_lines(corner)
    lines.append(f".include {netlist}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".option seed={SEED} method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17")
    return lines


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def _instance(cell, ports, nodes):
    return f"xdut {' '.join(nodes[port] for port in ports)} {cell}"


def transition_deck(cell, ports, corner, netlist, pin, output, side, slew, load, largest, stretch=1):
    """One table point: the input rising, then falling, with the output loaded by load (F).

    The kit scales a cell's load index with its drive, so the output's time
    constant at the largest load is about the same for every cell; the window
    after the input edge grows with the load's share of the largest, and
    stretch times that for an edge that has not settled in it.
    """
    title = f"{cell} {pin} to {output} at {corner['name']}, slew {slew:.4g} s, load {load:.4g} F"
    return _edge_deck(title, cell, ports, corner, netlist, pin, output, side, slew, load, largest, TIMED, stretch)


def select_deck(cell, ports, corner, netlist, pin, output, side, slew, load, largest, stretch=1):
    """A select pin rising, then falling, with every other input held; the output stays."""
    title = f"{cell} {pin} alone at {corner['name']}, {when(side)}, slew {slew:.4g} s, load {load:.4g} F"
    return _edge_deck(title, cell, ports, corner, netlist, pin, output, side, slew, load, largest, UNTIMED, stretch)


def _edge_deck(title, cell, ports, corner, netlist, pin, output, side, slew, load, largest, measures, stretch):
    vdd = corner["vdd"]
    full = ramp_duration(slew)
    settle = 2e-9 + 12e-9 * load / largest
    # the time step is the first window's, so that a longer window repeats the edge
    step = min(full / 50, max(5e-12, (START + full + settle) / 4000))
    stop = START + full + settle * stretch
    end = stop - step           # last measured time, inside the simulated interval
    if stretch != 1:
        title += f", window x{stretch}"
    nodes = {port: port.lower() for port in ports}
    lines = _header(cell, corner, netlist, title)
    lines.append(_instance(cell, ports, nodes))
    lines.append(f"vvdd {nodes['VDD']} 0 {vdd}")
    lines.append(f"vvss {nodes['VSS']} 0 0")
    for name, value in side.items():
        lines.append(f"v{nodes[name]} {nodes[name]} 0 {vdd if value else 0}")
    lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {_pwl(ramp(slew, vdd, True))}")
    lines.append(f"cload {nodes[output]} 0 {load:.6g}")
    lines.append(".control")
    lines.append("set wr_singlescale")
    names = []
    for edge in ("rise", "fall"):
        prefix = edge[0]
        if edge == "fall":
            points = " ".join(f"{time:.6g} {value:.6g}" for time, value in ramp(slew, vdd, False))
            lines.append(f"alter @v{nodes[pin]}[pwl] = [ {points} ]")
        lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
        inp, out = nodes[pin], nodes[output]
        found = {
            "tin": f"when v({inp})={vdd / 2:.6g} cross=1",
            "tout": f"when v({out})={vdd / 2:.6g} cross=1",
            "tlow": f"when v({out})={SLEW_LOW * vdd:.6g} cross=1",
            "thigh": f"when v({out})={SLEW_HIGH * vdd:.6g} cross=1",
            "qdd": f"integ i(vvdd) from={START:.6g} to={end:.9g}",
            "qin": f"integ i(v{inp}) from={START:.6g} to={end:.9g}",
            "idd": f"find i(vvdd) at={end:.9g}",
            "vend": f"find v({out}) at={end:.9g}",
        }
        lines += [f"meas tran {prefix}_{name} {found[name]}" for name in measures]
        names += [f"{prefix}_{name}" for name in measures]
        lines.append("destroy all")
    lines.append(f"echo end = {end:.9g}")
    names.append("end")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def leakage_deck(cell, ports, corner, netlist, values):
    vdd = corner["vdd"]
    nodes = {port: port.lower() for port in ports}
    lines = _header(cell, corner, netlist, f"{cell} leakage at {corner['name']}, {when(values)}")
    lines.append(_instance(cell, ports, nodes))
    lines.append(f"vvdd {nodes['VDD']} 0 {vdd}")
    lines.append(f"vvss {nodes['VSS']} 0 0")
    power = [f"{vdd} * i(vvdd)"]
    for name, value in values.items():
        level = vdd if value else 0
        lines.append(f"v{nodes[name]} {nodes[name]} 0 {level}")
        power.append(f"{level} * i(v{nodes[name]})")
    lines.append(".control")
    lines.append("op")
    lines.append(f"let leak = -({' + '.join(power)})")
    lines.append("let idd = i(vvdd)")
    lines.append("print leak idd")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", ["leak", "idd"]


# RUNS

def spiceinit():
    return spice.init_text(SEED)


def parse_measures(text, names, where):
    found = {name: float(value) for name, value in MEASURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{where}: ngspice gave no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(job, init):
    return parse_measures(spice.run(job.folder, job.deck, job.where, init), job.names, job.where)


def run_all(jobs, workers):
    """Each job's measures, by index; the first failure stops the others."""
    init = spiceinit()
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job, init): index for index, job in enumerate(jobs)}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            error = future.exception()
            if error:
                pool.shutdown(wait=True, cancel_futures=True)
                raise error
            results[futures[future]] = future.result()
    return results


# MEASUREMENTS

def edge_timing(measures, prefix, vdd, output_rises, where):
    """Delay, transition and input charge of one edge, whose output must end at its rail."""
    get = {name: measures[f"{prefix}_{name}"] for name in TIMED}
    _at_rail(measures, prefix, vdd, output_rises, where)
    return {
        "delay": get["tout"] - get["tin"],
        "transition": abs(get["thigh"] - get["tlow"]),
        "charge": abs(get["qin"]),
    }


def edge_figures(measures, prefix, vdd, load, output_rises, leakage, where):
    """Delay, transition, internal energy and input charge of one edge; leakage is the
    final state's VDD current, i(vvdd) of its operating point."""
    figures = edge_timing(measures, prefix, vdd, output_rises, where)
    energy = _supplied(measures, prefix, vdd, leakage) - (load * vdd * vdd if output_rises else 0.0)
    _settled(measures, prefix, vdd, leakage, energy, where)
    return {**figures, "energy": energy}


def select_figures(measures, prefix, vdd, output_high, leakage, where):
    """Energy from the supply and input charge of a select edge, which leaves the output at its rail."""
    _at_rail(measures, prefix, vdd, output_high, where)
    energy = _supplied(measures, prefix, vdd, leakage)
    _settled(measures, prefix, vdd, leakage, energy, where)
    return {"energy": energy, "charge": abs(measures[f"{prefix}_qin"])}


def _at_rail(measures, prefix, vdd, output_high, where):
    rail = vdd if output_high else 0.0
    vend = measures[f"{prefix}_vend"]
    if abs(vend - rail) > 0.01 * vdd:
        raise CharacteriseError(f"{where}: output at {vend:.4g} V, not settled at the {rail:g} V rail")


def _supplied(measures, prefix, vdd, leakage):
    """Energy drawn from VDD over the window less the final state's leakage over it."""
    window = measures["end"] - START
    return -vdd * measures[f"{prefix}_qdd"] + vdd * leakage * window


def _settled(measures, prefix, vdd, leakage, energy, where):
    """Fails with Unsettled where the VDD current at the window's end, less the final state's
    leakage, times VDD and the window, exceeds SETTLED_SHARE of the energy and SETTLED_FLOOR."""
    left = vdd * abs(measures[f"{prefix}_idd"] - leakage) * (measures["end"] - START)
    limit = max(SETTLED_SHARE * abs(energy), SETTLED_FLOOR)
    if left > limit:
        edge = "rising" if prefix == "r" else "falling"
        raise Unsettled(f"{where}: VDD current not settled after the {edge} input: "
                        f"{measures[f'{prefix}_idd']:.4g} A at the window's end against {leakage:.4g} A "
                        f"of leakage, {left * 1e15:.4g} fJ over the window, limit {limit * 1e15:.4g} fJ")


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    netlist: Path
    area: float


def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def load_cell(name, extracted, lef_dir):
    ports, directions = lef.read_pininfo(ROOT / "cells" / "cdl" / f"{name}.cdl", name)
    netlist = Path(extracted) / f"{name}.spice"
    if name in FUNCTIONS and not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    return Cell(name, ports, directions, netlist, lef_area(Path(lef_dir) / f"{name}.lef"))


def peer_indices(library, peer, path):
    """Slew and load index of the kit cell's first delay table."""
    cell = library.one("cell", peer)
    if cell is None:
        raise CharacteriseError(f"{path}: no kit cell {peer}")
    arcs = liberty.delay_tables(cell, path)
    if not arcs:
        raise CharacteriseError(f"{path}: kit cell {peer} has no timing arc")
    index_1, index_2, _ = arcs[0][2]["cell_rise"]
    return index_1, index_2


def characterise(cells, corner, out, workers):
    """The results of one corner, as hilint.liberty reads them.

    A cell with a kit peer of the same function and drive, or a kit cell named
    for its index, takes that cell's slew and load index; any other cell takes
    the kit's delay template.
    """
    kit_lib = kit.stdcell_liberty(corner)
    kit_library = liberty.parse(kit_lib)
    template = liberty.template_indices(kit_library, DELAY_TEMPLATE, kit_lib)
    indices = {}
    jobs, plan, decks = [], [], {}
    for cell in cells:
        peer = KIT_PEERS.get(cell.name) or INDEX_PEERS.get(cell.name)
        indices[cell.name] = peer_indices(kit_library, peer, kit_lib) if peer else template
        if cell.name not in FUNCTIONS:
            continue
        index_1, index_2 = indices[cell.name]
        inputs = [port for port in cell.ports if cell.directions[port] == "INPUT"]
        found = arcs(FUNCTIONS[cell.name], inputs)
        for pin, output, sense, states in found:
            for number, side in enumerate(states):
                for i, slew in enumerate(index_1):
                    for j, load in enumerate(index_2):
                        folder = out / cell.name / f"{pin}-{output}-{number}" / f"s{i}_l{j}"
                        deck = functools.partial(transition_deck, cell.name, cell.ports, corner, cell.netlist, pin,
                                                 output, side, slew * 1e-9, load * 1e-12, index_2[-1] * 1e-12)
                        where = f"{cell.name} at {corner['name']}, {pin} to {output}, side state {when(side) or 'none'}, slew {slew} ns, load {load} pF"
                        decks[len(jobs)] = (deck, folder, where)
                        plan.append(("arc", cell.name, pin, output, sense, number, side, i, j))
                        jobs.append(edge_job(cell.name, corner, deck, folder, where, 1))
        load = index_2[DATASHEET_POINT[1]]
        for pin, output, side in select_states(cell.name, FUNCTIONS[cell.name], inputs, found):
            for i, slew in enumerate(index_1):
                folder = out / cell.name / f"{pin}-alone-{''.join(map(str, side.values()))}" / f"s{i}"
                deck = functools.partial(select_deck, cell.name, cell.ports, corner, cell.netlist, pin, output,
                                         side, slew * 1e-9, load * 1e-12, index_2[-1] * 1e-12)
                where = f"{cell.name} at {corner['name']}, {pin} alone, {when(side)}, slew {slew} ns"
                decks[len(jobs)] = (deck, folder, where)
                plan.append(("select", cell.name, pin, output, side, i))
                jobs.append(edge_job(cell.name, corner, deck, folder, where, 1))
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            values = dict(zip(inputs, bits))
            folder = out / cell.name / f"leakage-{''.join(map(str, bits))}"
            deck, names = leakage_deck(cell.name, cell.ports, corner, cell.netlist, values)
            plan.append(("leakage", cell.name, values))
            jobs.append(Job(cell.name, corner, folder, deck, names, f"{cell.name} at {corner['name']}, leakage {when(values)}"))

    started = time.monotonic()
    measured = run_all(jobs, workers)
    stretched = 0
    for count in range(1, STRETCHES + 1):
        again = unsettled(corner, indices, plan, jobs, measured)
        if not again:
            break
        stretch = 2 ** count
        rerun = [edge_job(jobs[index].cell, corner, *decks[index], stretch) for index in again]
        found = run_all(rerun, workers)
        for number, index in enumerate(again):
            jobs[index], measured[index] = rerun[number], found[number]
        stretched += len(again)
    print(f"hilint-characterise: {len(jobs)} ngspice runs at {corner['name']} on {workers} workers, "
          f"{stretched} of them again with a longer window, {time.monotonic() - started:.1f} s")
    return collect(cells, corner, template, indices, plan, jobs, measured)


def edge_job(cell, corner, deck, folder, where, stretch):
    """The Job of an arc's or a select's run with its window stretched; stretch 1 is the first run."""
    text, names = deck(stretch=stretch)
    if stretch != 1:
        folder = folder.with_name(f"{folder.name}-x{stretch}")
        where = f"{where}, window x{stretch}"
    return Job(cell, corner, folder, text, names, where)


def state_key(values):
    return tuple(sorted(values.items()))


def leakage_currents(plan, measured):
    """{(cell, state key): i(vvdd) of the state's operating point}."""
    return {(item[1], state_key(item[2])): measured[index]["idd"]
            for index, item in enumerate(plan) if item[0] == "leakage"}


def edges(item, measures, corner, indices, currents, where):
    """Each edge of an arc's or a select's run, as (input rises, output rises or stays high, figures)."""
    vdd = corner["vdd"]
    kind, name, pin, output = item[:4]
    function = FUNCTIONS[name][output]
    side = item[6] if kind == "arc" else item[4]
    found = []
    for prefix, input_rises in (("r", True), ("f", False)):
        final = {**side, pin: int(input_rises)}
        try:
            leakage = currents[name, state_key(final)]
        except KeyError:
            raise CharacteriseError(f"{where}: no leakage run of the state {when(final)}") from None
        if kind == "arc":
            load = indices[name][1][item[8]] * 1e-12
            output_rises = evaluate(function, final) == 1
            found.append((input_rises, output_rises,
                          edge_figures(measures, prefix, vdd, load, output_rises, leakage, where)))
        else:
            high = evaluate(function, {**side, pin: 0}) == 1
            found.append((input_rises, high, select_figures(measures, prefix, vdd, high, leakage, where)))
    return found


def unsettled(corner, indices, plan, jobs, measured):
    """Indices of the arc and select runs with an edge whose VDD current has not settled."""
    currents = leakage_currents(plan, measured)
    found = []
    for index, item in enumerate(plan):
        if item[0] == "leakage":
            continue
        try:
            edges(item, measured[index], corner, indices, currents, jobs[index].where)
        except Unsettled:
            found.append(index)
    return found


def collect(cells, corner, template, indices, plan, jobs, measured):
    vdd = corner["vdd"]
    results = {
        "generator": "hilint.characterise",
        "library": library_name(corner),
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "temp") if key in corner},
        "index_1": template[0],
        "index_2": template[1],
        "cells": {},
    }
    for cell in cells:
        entry = {"area": cell.area, "pins": {}}
        if cell.name in FUNCTIONS:
            entry["index_1"], entry["index_2"] = indices[cell.name]
        if cell.name.startswith("fill"):
            entry["filler"] = True
        if lef.cell_class(cell.name) == "CORE WELLTAP":
            entry["tap"] = True
        results["cells"][cell.name] = entry

    # per arc and table point: every side state's rising and falling edges
    currents = leakage_currents(plan, measured)
    points = {}
    charges = {}
    selects = {}
    for index, item in enumerate(plan):
        if item[0] == "leakage":
            _, name, values = item
            results["cells"][name].setdefault("leakage", []).append(
                {"when": when(values), "value": measured[index]["leak"] * 1e12})
            continue
        found = edges(item, measured[index], corner, indices, currents, jobs[index].where)
        if item[0] == "select":
            _, name, pin, output, side, i = item
            for input_rises, _, figures in found:
                edge = "rise" if input_rises else "fall"
                selects.setdefault((name, pin), {}).setdefault(when(side), {}).setdefault(edge, {})[i] = figures["energy"]
                if i == DATASHEET_POINT[0]:
                    charges.setdefault((name, pin, edge), []).append(figures["charge"])
            continue
        _, name, pin, output, sense, number, side, i, j = item
        for input_rises, output_rises, figures in found:
            key = (name, pin, output, sense, "rise" if output_rises else "fall")
            points.setdefault(key, {}).setdefault((i, j), []).append((side, figures))
            if (i, j) == DATASHEET_POINT:
                charges.setdefault((name, pin, "rise" if input_rises else "fall"), []).append(figures["charge"])

    for cell in cells:
        entry = results["cells"][cell.name]
        for port in cell.ports:
            direction = cell.directions[port]
            if port in lef.SUPPLIES:
                continue
            if direction == "INPUT":
                rise = charges.get((cell.name, port, "rise"))
                fall = charges.get((cell.name, port, "fall"))
                if not rise or not fall:
                    raise CharacteriseError(f"{cell.name}: input {port} drives no arc")
                entry["pins"][port] = {
                    "direction": "input",
                    "rise_capacitance": sum(rise) / len(rise) / vdd * 1e12,
                    "fall_capacitance": sum(fall) / len(fall) / vdd * 1e12,
                }
                if (cell.name, port) in selects:
                    entry["pins"][port]["internal_power"] = select_power(
                        selects[cell.name, port], len(indices[cell.name][0]), f"{cell.name} at {corner['name']}, {port} alone")
            else:
                function = FUNCTIONS.get(cell.name, {}).get(port)
                if function is None:
                    raise CharacteriseError(f"{cell.name}: output {port} has no function in hilint.library")
                entry["pins"][port] = {"direction": "output", "function": function}

    arcs_out = {}
    for (name, pin, output, sense, direction), table in points.items():
        index_1, index_2 = indices[name]
        where = f"{name} at {corner['name']}, {pin} to {output}"
        states = list(enumerate(codes(CONDITIONS[name]))) if name in CONDITIONS else []
        for code, state in [(-1, None)] + states:
            arc = arcs_out.setdefault((name, pin, output, code), {"related": pin, "pin": output, "sense": sense})
            if state is not None:
                arc["when"], arc["sdf_cond"] = when(state), liberty.sdf_condition(state)
            arc.update(direction_tables(table, index_1, index_2, direction, state, where))
    for (name, *_), arc in sorted(arcs_out.items()):
        results["cells"][name].setdefault("arcs", []).append(arc)
    return results


def direction_tables(table, index_1, index_2, direction, state, where):
    """The delay, transition and energy tables of one output edge from the runs of each
    table point, {(i, j): [(side state, figures)]}. Each point takes the slowest side state
    that state allows, where None allows every one."""
    tables = {kind: [[0.0] * len(index_2) for _ in index_1] for kind in ("delay", "transition", "energy")}
    for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
        candidates = [(side, figures) for side, figures in table.get((i, j), [])
                      if state is None or all(side.get(name) == value for name, value in state.items())]
        if not candidates:
            raise CharacteriseError(f"{where}: no run {'when ' + when(state) if state else 'at all'} "
                                    f"at slew {index_1[i]} ns, load {index_2[j]} pF")
        _, figures = slowest(candidates)
        tables["delay"][i][j] = figures["delay"] * 1e9
        tables["transition"][i][j] = figures["transition"] * 1e9
        tables["energy"][i][j] = figures["energy"] * 1e12
    return {f"cell_{direction}": tables["delay"], f"{direction}_transition": tables["transition"],
            f"{direction}_power": tables["energy"]}


def select_power(states, count, where):
    """internal_power entries of a select pin from {when: {edge: {slew index: J}}}: each state's
    energies in pJ, then their mean without a condition."""
    entries = []
    for state, edges in states.items():
        entry = {"when": state}
        for edge in ("rise", "fall"):
            energies = edges.get(edge, {})
            missing = [i for i in range(count) if i not in energies]
            if missing:
                raise CharacteriseError(f"{where}, {state}: no {edge} at slew index {missing[0]}")
            entry[f"{edge}_power"] = [energies[i] * 1e12 for i in range(count)]
        entries.append(entry)
    mean = {"when": ""}
    for kind in ("rise_power", "fall_power"):
        mean[kind] = [sum(entry[kind][i] for entry in entries) / len(entries) for i in range(count)]
    return entries + [mean]


def library_name(corner):
    return f"hilint_{corner['name']}_{kit.volts(corner['vdd'])}_{kit.degrees(corner['temp'])}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-characterise")
    parser.add_argument("--corner", required=True, help="corner name in the locked limits")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--out", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)
    try:
        corner = kit.corner(args.corner)
        cells = [load_cell(name, args.extracted, args.lef) for name in args.cells]
        out = Path(args.out) / corner["name"]
        results = characterise(cells, corner, out, args.jobs)
        path = out / "results.json"
        outpath.write_text(path, json.dumps(results, indent=1) + "\n", CharacteriseError)
    except (CharacteriseError, kit.KitError, lef.LefError, liberty.LibertyError) as error:
        print(f"hilint-characterise: {error}", file=sys.stderr)
        return 2
    print(f"hilint-characterise: {len(cells)} cells at {corner['name']}, results in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
