import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hilint import jsonfile, textfile

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)
GENERATOR = "hilint.liberty"
WHEN_TERM = re.compile(r"\s*(!?)\s*([A-Za-z_]\w*)\s*")


class LibertyError(ValueError):
    pass


# READER

@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.args[:1] == [name]):
                return group
        return None


def _tokens(text, path):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        token = match.group(0)
        if not (token.isspace() or token.startswith(("/*", "//", "\\"))):
            yield token, line
        line += token.count("\n")
        position = match.end()


def _value(token):
    return token[1:-1] if token.startswith('"') else token


def parse(path):
    """The top group of a Liberty file; errors name the file and line."""
    text = textfile.read(path, LibertyError)
    tokens = list(_tokens(text, path))
    position = 0

    def expect(wanted):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{path}:{tokens[-1][1] if tokens else 1}: file ends where {wanted!r} belongs")
        token, line = tokens[position]
        if token != wanted:
            raise LibertyError(f"{path}:{line}: {token!r} where {wanted!r} belongs")
        position += 1

    def statement(parent):
        nonlocal position
        name, line = tokens[position]
        position += 1
        if position >= len(tokens):
            raise LibertyError(f"{path}:{line}: file ends after {name!r}")
        token = tokens[position][0]
        if token == ":":
            position += 1
            if position >= len(tokens):
                raise LibertyError(f"{path}:{line}: no value for {name}")
            parent.attributes[name] = _value(tokens[position][0])
            position += 1
            expect(";")
            return
        expect("(")
        args = []
        while position < len(tokens) and tokens[position][0] != ")":
            token = tokens[position][0]
            if token != ",":
                args.append(_value(token))
            position += 1
        expect(")")
        if position < len(tokens) and tokens[position][0] == "{":
            position += 1
            group = Group(name, args, line)
            while position < len(tokens) and tokens[position][0] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            expect(";")
            parent.complex.setdefault(name, []).append(args)

    if not tokens:
        raise LibertyError(f"{path}:1: empty file")
    top = Group("file", [], 1)
    statement(top)
    if position != len(tokens):
        raise LibertyError(f"{path}:{tokens[position][1]}: text after the library group")
    if not top.groups or top.groups[0].kind != "library":
        raise LibertyError(f"{path}:1: no library group")
    return top.groups[0]


def number(group, key, path):
    """A group's attribute as a number; a missing or garbled one fails naming the file and line."""
    try:
        return float(group.attributes[key])
    except KeyError:
        raise LibertyError(f"{path}:{group.line}: {group.args[0]} has no {key}") from None
    except ValueError:
        raise LibertyError(f"{path}:{group.line}: {key} {group.attributes[key]!r} is no number") from None


def numbers(text, path, line):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{path}:{line}: not a list of numbers: {text!r}") from None


def table(group, path):
    """(index_1, index_2, rows) of a table group."""
    try:
        index_1 = numbers(group.complex["index_1"][0][0], path, group.line)
        index_2 = numbers(group.complex["index_2"][0][0], path, group.line)
        rows = [numbers(row, path, group.line) for row in group.complex["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"{path}:{group.line}: {group.kind} lacks index_1, index_2 or values") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{path}:{group.line}: {group.kind} is not {len(index_1)} x {len(index_2)}")
    return index_1, index_2, rows


def arc_groups(cell, path, group_kind, kinds, inputs=True):
    """Each group of one kind in the cell's pins as (related pin, pin, the group,
    {table kind: (index_1, index_2, rows)}); inputs=False leaves input pins out."""
    found = []
    for pin in cell.all("pin"):
        if not inputs and pin.attributes.get("direction") == "input":
            continue
        for arc in pin.all(group_kind):
            related = arc.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"{path}:{arc.line}: {group_kind} group with no related_pin")
            tables = {}
            for kind in kinds:
                group = arc.one(kind)
                if group is None:
                    raise LibertyError(f"{path}:{arc.line}: {group_kind} group with no {kind}")
                tables[kind] = table(group, path)
            found.append((related, pin.args[0], arc, tables))
    return found


def arc_tables(cell, path, group_kind, kinds, inputs=True):
    """As arc_groups, without the group."""
    return [(related, pin, tables) for related, pin, _, tables in arc_groups(cell, path, group_kind, kinds, inputs)]


def delay_tables(cell, path):
    return arc_tables(cell, path, "timing", ("cell_rise", "cell_fall"))


# An input pin's internal power has no load index, so only driven pins are read.
def energy_tables(cell, path):
    return arc_tables(cell, path, "internal_power", ("rise_power", "fall_power"), inputs=False)


# CONDITIONS

def condition(text, where, pins=None):
    """The pin values ({pin: 0 or 1}, in written order) of a when string that is a
    product of pins, such as "!S1&S0" or "(!A0 * A1)"; pins, if given, are the names allowed."""
    body = text.strip()
    if body.startswith("(") and body.endswith(")"):
        body = body[1:-1]
    values = {}
    for term in re.split(r"[&*]", body):
        match = WHEN_TERM.fullmatch(term)
        if not match or match.group(2) in values or (pins is not None and match.group(2) not in pins):
            raise LibertyError(f"{where}: cannot read when {text!r}")
        values[match.group(2)] = 0 if match.group(1) else 1
    return values


def sdf_condition(values):
    """The sdf_cond of a state, also the condition of a Verilog path."""
    return " && ".join(f"{name} == 1'b{value}" for name, value in values.items())


def check_states(arcs, where):
    """Fails unless every (related, pin) that has conditional arcs has one for each state of the
    same pins, and one without a condition. arcs are (related, pin, {pin: value} or None)."""
    pairs = {}
    for related, pin, values in arcs:
        pairs.setdefault((related, pin), []).append(values)
    for (related, pin), states in pairs.items():
        given = [values for values in states if values is not None]
        if not given:
            continue
        if len(given) == len(states):
            raise LibertyError(f"{where}: {related} to {pin} has conditional arcs and none without a condition")
        names = list(given[0])
        for values in given:
            if sorted(values) != sorted(names):
                raise LibertyError(f"{where}: {related} to {pin} has conditions on {', '.join(names)} "
                                   f"and on {', '.join(values)}")
        seen = [tuple(values[name] for name in names) for values in given]
        for bits in itertools.product((0, 1), repeat=len(names)):
            count = seen.count(bits)
            if count != 1:
                state = "&".join(name if bit else f"!{name}" for name, bit in zip(names, bits))
                raise LibertyError(f"{where}: {related} to {pin} has {count} arcs when {state}, not one")


def template_indices(library, name, path):
    group = library.one("lu_table_template", name)
    if group is None:
        raise LibertyError(f"{path}: no lu_table_template {name}")
    index_1 = numbers(group.complex["index_1"][0][0], path, group.line)
    index_2 = numbers(group.complex["index_2"][0][0], path, group.line)
    return index_1, index_2


# WRITER

def _number(value):
    return f"{value:.6g}"


def _row(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(lines, indent, kind, template, index_1, index_2, rows):
    """A table group; with index_2 None, rows is the one row of a table of slew alone."""
    if index_2 is None:
        rows = [rows]
    lines.append(f"{indent}{kind} ({template}) {{")
    lines.append(f'{indent}  index_1 ({_row(index_1)});')
    if index_2 is not None:
        lines.append(f'{indent}  index_2 ({_row(index_2)});')
    lines.append(f"{indent}  values ( \\")
    for number, row in enumerate(rows):
        tail = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f"{indent}    {_row(row)}{tail}")
    lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")


def _need(data, key, where):
    if key not in data:
        raise LibertyError(f"{where}: no {key!r}")
    return data[key]


def _conditions(arcs, inputs, where):
    """Each arc's condition ({pin: value} or None); fails on a garbled when, an sdf_cond that
    does not match it, or a missing or repeated state."""
    found = []
    for arc in arcs:
        text = arc.get("when")
        values = None
        if text is not None:
            values = condition(text, f"{where} arc {arc['related']} to {arc['pin']}", inputs)
            if arc.get("sdf_cond") != sdf_condition(values):
                raise LibertyError(f"{where}: sdf_cond {arc.get('sdf_cond')!r} is not that of when {text!r}")
        found.append(values)
    check_states([(arc["related"], arc["pin"], values) for arc, values in zip(arcs, found)], where)
    return found


def render(results, source):
    """Liberty text of one corner from the characteriser's results."""
    corner = _need(results, "corner", source)
    index_1 = _need(results, "index_1", source)
    index_2 = _need(results, "index_2", source)
    name = _need(results, "library", source)
    vdd, temp = corner["vdd"], corner["temp"]
    delay, energy, passive = "delay_7x7", "energy_7x7", "passive_energy_7"
    lines = [
        f"/* Written by {GENERATOR} from {source}; rebuilt by make. */",
        f"library ({name}) {{",
        f'  comment : "hilint cells, {corner["name"]} corner, ngspice on the netlists of signoff extract";',
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {_number(temp)};",
        f"  nom_voltage : {_number(vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {_number(temp)};",
        f"    voltage : {_number(vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map (VDD, {_number(vdd)});",
        "  voltage_map (VSS, 0);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {_number(index_1[-1])};",
        f"  default_max_capacitance : {_number(index_2[-1])};",
        "  in_place_swap_mode : match_footprint;",
        f"  lu_table_template ({delay}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(index_1)});",
        f"    index_2 ({_row(index_2)});",
        "  }",
        f"  power_lut_template ({energy}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(index_1)});",
        f"    index_2 ({_row(index_2)});",
        "  }",
    ]
    cells = _need(results, "cells", source)
    if any("internal_power" in pin for cell in cells.values() for pin in cell.get("pins", {}).values()):
        lines += [
            f"  power_lut_template ({passive}) {{",
            "    variable_1 : input_transition_time;",
            f"    index_1 ({_row(index_1)});",
            "  }",
        ]
    for cell_name in sorted(cells):
        cell = cells[cell_name]
        where = f"{source}: cell {cell_name}"
        slews = cell.get("index_1", index_1)
        loads = cell.get("index_2", index_2)
        lines.append(f"  cell ({cell_name}) {{")
        lines.append(f"    area : {_number(_need(cell, 'area', where))};")
        leakage = cell.get("leakage", [])
        if cell.get("filler"):
            lines.append("    dont_touch : true;")
            lines.append("    dont_use : true;")
            lines.append("    is_filler_cell : true;")
        elif cell.get("tap"):
            lines.append("    dont_touch : true;")
            lines.append("    dont_use : true;")
        if leakage:
            mean = sum(state["value"] for state in leakage) / len(leakage)
            lines.append(f"    cell_leakage_power : {_number(mean)};")
            for state in leakage:
                lines.append("    leakage_power () {")
                if state["when"]:
                    lines.append(f'      when : "{state["when"]}";')
                lines.append(f"      value : {_number(state['value'])};")
                lines.append("    }")
        else:
            lines.append("    cell_leakage_power : 0;")
        lines.append("    pg_pin (VDD) {")
        lines.append("      pg_type : primary_power;")
        lines.append("      voltage_name : VDD;")
        lines.append("    }")
        lines.append("    pg_pin (VSS) {")
        lines.append("      pg_type : primary_ground;")
        lines.append("      voltage_name : VSS;")
        lines.append("    }")
        pins = _need(cell, "pins", where)
        inputs = [name for name, pin in pins.items() if pin.get("direction") == "input"]
        conditions = _conditions(cell.get("arcs", []), inputs, where)
        for pin_name, pin in pins.items():
            direction = _need(pin, "direction", f"{where} pin {pin_name}")
            lines.append(f"    pin ({pin_name}) {{")
            lines.append(f"      direction : {direction};")
            lines.append("      related_power_pin : VDD;")
            lines.append("      related_ground_pin : VSS;")
            if direction == "input":
                rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
                lines.append(f"      capacitance : {_number((rise + fall) / 2)};")
                lines.append(f"      rise_capacitance : {_number(rise)};")
                lines.append(f"      fall_capacitance : {_number(fall)};")
                lines.append(f"      max_transition : {_number(slews[-1])};")
                for state in pin.get("internal_power", []):
                    lines.append("      internal_power () {")
                    if state["when"]:
                        condition(state["when"], f"{where} pin {pin_name} internal_power", inputs)
                        lines.append(f'        when : "{state["when"]}";')
                    for kind in ("rise_power", "fall_power"):
                        _table(lines, "        ", kind, passive, slews, None, _need(state, kind, where))
                    lines.append("      }")
            else:
                lines.append(f'      function : "{pin["function"]}";')
                lines.append(f"      max_capacitance : {_number(loads[-1])};")
                for arc, values in zip(cell.get("arcs", []), conditions):
                    if arc["pin"] != pin_name:
                        continue
                    lines.append("      timing () {")
                    lines.append(f'        related_pin : "{arc["related"]}";')
                    if values is not None:
                        lines.append(f'        when : "{arc["when"]}";')
                        lines.append(f'        sdf_cond : "{arc["sdf_cond"]}";')
                    lines.append(f"        timing_sense : {arc['sense']};")
                    lines.append("        timing_type : combinational;")
                    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        _table(lines, "        ", kind, delay, slews, loads, _need(arc, kind, where))
                    lines.append("      }")
                    lines.append("      internal_power () {")
                    lines.append(f'        related_pin : "{arc["related"]}";')
                    if values is not None:
                        lines.append(f'        when : "{arc["when"]}";')
                    for kind in ("rise_power", "fall_power"):
                        _table(lines, "        ", kind, energy, slews, loads, _need(arc, kind, where))
                    lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def read_results(path):
    return jsonfile.read(path, LibertyError)


def write(results_path, out_dir):
    """Writes LIBRARY.lib into out_dir and returns its path."""
    results = read_results(results_path)
    try:
        text = render(results, Path(results_path).name)
        name = results["library"]
    except (KeyError, TypeError, AttributeError) as error:
        raise LibertyError(f"{results_path}: incomplete results ({error})") from None
    out_path = Path(out_dir) / f"{name}.lib"
    try:
        out_path.parent.mkdir(parents=True, exist_ok=True)
        out_path.write_text(text)
    except OSError as error:
        raise LibertyError(f"cannot write {out_path}: {error.strerror or error}") from None
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-liberty")
    parser.add_argument("results", help="results.json of one corner")
    parser.add_argument("out", help="folder for LIBRARY.lib")
    args = parser.parse_args(argv)
    try:
        path = write(args.results, args.out)
    except LibertyError as error:
        print(f"hilint-liberty: {error}", file=sys.stderr)
        return 2
    print(f"hilint-liberty: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
