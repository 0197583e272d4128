import argparse
import sys
from pathlib import Path

from hilint import liberty, outpath

GENERATOR = "hilint.verilog"
POINT = (1, 1)      # kit's second slew and second load index, the datasheet point


def expression(function):
    if function in ("0", "1"):
        return f"1'b{function}"
    return function.replace("!", "~")


def path_delays(cell, path):
    """Each (related pin, output pin, condition, rise delay, fall delay, slew, load) at POINT of the
    cell's tables. The condition is None for a plain path, "" for the default (ifnone) of a path
    that has conditional twins, and else the sdf_cond of its when."""
    inputs = [pin.args[0] for pin in cell.all("pin") if pin.attributes.get("direction") == "input"]
    arcs = []
    for related, output, group, tables in liberty.arc_groups(cell, path, "timing", ("cell_rise", "cell_fall")):
        where = f"{path}:{group.line}: {cell.args[0]} {related} to {output}"
        when, values, condition = group.attributes.get("when"), None, None
        if when is not None:
            values = liberty.condition(when, where, inputs)
            condition = liberty.sdf_condition(values)
            if group.attributes.get("sdf_cond", condition) != condition:
                raise liberty.LibertyError(f"{where}: sdf_cond {group.attributes['sdf_cond']!r} is not that of when {when!r}")
        arcs.append((related, output, values, condition, tables))
    liberty.check_states([arc[:3] for arc in arcs], f"{path}: {cell.args[0]}")
    conditional = {(related, output) for related, output, values, _, _ in arcs if values is not None}
    found = []
    for related, output, _, condition, tables in arcs:
        index_1, index_2, rise = tables["cell_rise"]
        fall = tables["cell_fall"][2]
        if len(index_1) <= POINT[0] or len(index_2) <= POINT[1]:
            raise liberty.LibertyError(f"{path}:{cell.line}: a table of {cell.args[0]} has no entry {POINT}")
        if condition is None and (related, output) in conditional:
            condition = ""
        i, j = POINT
        found.append((related, output, condition, rise[i][j], fall[i][j], index_1[i], index_2[j]))
    return found


def path_line(related, output, condition, rise, fall):
    delays = f"({related} => {output}) = ({rise:.3f}, {fall:.3f});"
    if condition is None:
        return delays
    return f"ifnone {delays}" if condition == "" else f"if ({condition}) {delays}"


def render(cell, path):
    name = cell.args[0]
    pins = [(pin.args[0], pin.attributes.get("direction"), pin) for pin in cell.all("pin")]
    for pin_name, direction, pin in pins:
        if direction not in ("input", "output"):
            raise liberty.LibertyError(f"{path}:{pin.line}: pin {pin_name} of {name} has direction {direction}")
    delays = path_delays(cell, path)
    lines = [f"// Written by {GENERATOR} from {Path(path).name}; rebuilt by make."]
    named = set()
    for related, output, condition, _, _, slew, load in delays:
        if (related, output) in named:
            continue
        named.add((related, output))
        paths = "" if condition is None else ", ifnone and each condition"
        lines.append(f"// {related} to {output}{paths}: cell_rise and cell_fall at slew {slew * 1000:g} ps, load {load * 1000:g} fF.")
    lines += [
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(pin_name for pin_name, _, _ in pins)});",
    ]
    for pin_name, direction, _ in pins:
        lines.append(f"  {direction} {pin_name};")
    for pin_name, direction, pin in pins:
        if direction == "output":
            function = pin.attributes.get("function")
            if function is None:
                raise liberty.LibertyError(f"{path}:{pin.line}: output {pin_name} of {name} has no function")
            lines.append(f"  assign {pin_name} = {expression(function)};")
    lines.append("  specify")
    for related, output, condition, rise, fall, _, _ in delays:
        lines.append(f"    {path_line(related, output, condition, rise, fall)}")
    lines.append("  endspecify")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    return "\n".join(lines) + "\n"


def write(lib_path, out_dir):
    library = liberty.parse(lib_path)
    out_dir = Path(out_dir)
    outpath.make_folder(out_dir, liberty.LibertyError)
    written = []
    for cell in library.all("cell"):
        target = out_dir / f"{cell.args[0]}.v"
        outpath.write_text(target, render(cell, lib_path), liberty.LibertyError)
        written.append(target)
    if not written:
        raise liberty.LibertyError(f"{lib_path}: no cell")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hilint-verilog")
    parser.add_argument("lib", help="Liberty file whose tables give the delays")
    parser.add_argument("out", help="folder for CELL.v")
    args = parser.parse_args(argv)
    try:
        written = write(args.lib, args.out)
    except liberty.LibertyError as error:
        print(f"hilint-verilog: {error}", file=sys.stderr)
        return 2
    print(f"hilint-verilog: wrote {len(written)} modules to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
