"""klayout-pex (kpex) on the CML delay.

    python -m hilint.pex extract     build/pex/cml_delay.spice, the netlist that sign-off judges
    python -m hilint.pex compare     capacitance of named nets: kpex, Magic and an estimate from the wire sizes
"""
import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from hilint import netlist, textfile

ROOT = Path(__file__).resolve().parent.parent
CELL = "cml_delay"
GDS = ROOT / "build" / "cml" / f"{CELL}.gds"
SCHEMATIC = ROOT / "cells" / "cdl" / f"{CELL}.cdl"
OUT = ROOT / "build" / "pex"
NETLIST = OUT / f"{CELL}.spice"
SUMMARY = OUT / "summary.json"
MAGIC = ROOT / "build" / "extracted" / f"{CELL}.spice"
WIRES = ROOT / "build" / "cml" / "wires.json"
GROUNDS = {"gnd", "0", "vsubs"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
ESCAPED_NET = re.compile(r"\\\$(\d+)")
DOLLAR_ELEMENT = re.compile(r"^([A-Za-z]+)\$(\d+)", re.M)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")

# The kit's technology LEF (sg13g2_stdcell/lef/sg13g2_tech.lef): CPERSQDIST in pF per um2
# and EDGECAPACITANCE in pF per um of edge, to the substrate.
LEF_CAPACITANCE = {"Metal1": (3.49e-5, 3.16e-5), "Metal2": (1.81e-5, 4.47e-5), "Metal3": (1.20e-5, 4.48e-5),
                   "Metal4": (8.94e-6, 4.50e-5), "Metal5": (7.13e-6, 4.37e-5)}


class PexError(RuntimeError):
    pass


def value(text, where):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise PexError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def capacitances(text, where):
    """Total capacitance of each net in fF, lower case, every C element counted at both ends.
    A .SUBCKT without its .ENDS is a netlist cut short, and fails."""
    totals = {}
    opened = None
    for line in netlist.logical_lines(text, PexError, where):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            opened = " ".join(words[:2])
        elif keyword == ".ends":
            opened = None
        if not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise PexError(f"{where}: cannot read {line!r}")
        farads = value(words[3], where)
        for net in words[1:3]:
            net = net.lower()
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    if opened:
        raise PexError(f"{where}: {opened} has no .ENDS: the netlist is cut short")
    if not totals:
        raise PexError(f"{where}: no capacitor")
    return totals


def rewrite(text, ports, where):
    """kpex's netlist with the schematic's ports: every labelled net is one of kpex's ports,
    and only the schematic's stay ports, in its order. Unnamed nets (\\$11) become kpex_11
    and elements (X$19) Xkpex_19."""
    lines = text.split("\n")
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL}")), None)
    if start is None:
        raise PexError(f"{where}: no .SUBCKT {CELL}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
    found = {word.upper() for word in header[2:]}
    missing = [port for port in ports if port.upper() not in found]
    if missing:
        raise PexError(f"{where}: kpex has no port {', '.join(missing)}")
    text = "\n".join(lines[:start] + [f".SUBCKT {CELL} " + " ".join(ports)] + lines[end:])
    # ngspice reads $ as the start of a variable, so a probe of \$11 fails
    return DOLLAR_ELEMENT.sub(r"\1kpex_\2", ESCAPED_NET.sub(r"kpex_\1", text))


def schematic_ports(path=SCHEMATIC):
    for line in netlist.logical_lines(textfile.read(path, PexError), PexError, str(path)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == CELL:
            return [word for word in words[2:] if "=" not in word]
    raise PexError(f"{path}: no .SUBCKT {CELL}")


def extract(jobs=1, gds=GDS, out=OUT):
    if not gds.is_file():
        raise PexError(f"no layout {gds}: run make cml")
    kpex = Path(sys.executable).parent / "kpex"
    if not kpex.is_file():
        raise PexError(f"no kpex beside {sys.executable}: run make setup")
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(SCHEMATIC),
               "--cell", CELL, "--2.5D", "--mode", "CC", "--threads", str(jobs), "--out-dir", str(out / "run")]
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - started
    (out / "kpex.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PexError(f"kpex exited {result.returncode}; log {out / 'kpex.log'}")
    written = out / "run" / f"{CELL}__{CELL}" / f"{CELL}_k25d_pex_netlist.spice"
    if not written.is_file():
        raise PexError(f"kpex wrote no {written}; log {out / 'kpex.log'}")
    text = rewrite(written.read_text(), schematic_ports(), str(written))
    totals = capacitances(text, str(written))
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    (out / NETLIST.name).write_text(f"* {CELL}, extracted by klayout-pex (2.5D engine, coupling capacitance)\n"
                                    "* with the schematic's ports; written by python -m hilint.pex extract\n" + text)
    summary = {"seconds": round(seconds, 1), "total_fF": round(sum(totals.values()) / 2, 1),
               "command": " ".join(command[1:])}
    (out / SUMMARY.name).write_text(json.dumps(summary, indent=1) + "\n")
    return out / NETLIST.name, summary


# COMPARISON
NAMED = ["OUTN", "OUTP", "AN", "AP", "GN", "GP", "CM", "VBT"]


def lef_estimate(net, wires=WIRES):
    """Plate and fringe capacitance to the substrate of the net's own wiring, from the LEF."""
    data = json.loads(textfile.read(wires, PexError))
    if net not in data:
        raise PexError(f"{wires}: no wires of {net}")
    total = 0.0
    for layer, (area, perimeter) in data[net].items():
        if layer not in LEF_CAPACITANCE:
            raise PexError(f"{wires}: no LEF capacitance for {layer}")
        plate, edge = LEF_CAPACITANCE[layer]
        total += (area * plate + perimeter * edge) * 1e3
    return total


def magic_netlist(out=OUT):
    """Sign-off's own extraction of the block (Magic), from a configuration without extracted =."""
    config = out / "magic.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text("\n".join([
        'include = "signoff/cml_delay.limits.toml"', f'name = "{CELL}_magic"', "[library]", f'cells = ["{CELL}"]',
        f'layout = "{GDS.relative_to(ROOT)}"', f'schematic = "{SCHEMATIC.relative_to(ROOT)}"', ""]))
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), CELL], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PexError(f"signoff extract exited {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    if not MAGIC.is_file() or "extracted by Magic" not in MAGIC.read_text()[:200]:
        raise PexError(f"signoff extract wrote no Magic netlist at {MAGIC}")
    return MAGIC


def compare(kpex=NETLIST, magic=None, wires=WIRES):
    ours = capacitances(textfile.read(kpex, PexError), str(kpex))
    magic = magic or magic_netlist()
    theirs = capacitances(textfile.read(magic, PexError), str(magic))
    rows = ["| net | klayout-pex (fF) | Magic, signoff extract (fF) | wires to substrate, LEF estimate (fF) |",
            "|---|---|---|---|"]
    for net in NAMED:
        key = net.lower()
        for name, totals in (("klayout-pex", ours), ("Magic", theirs)):
            if key not in totals:
                raise PexError(f"{name}'s netlist has no net {net}")
        rows.append(f"| {net} | {ours[key]:.1f} | {theirs[key]:.1f} | {lef_estimate(net, wires):.1f} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hilint.pex")
    parser.add_argument("step", choices=["extract", "compare"])
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--kpex", type=Path, default=NETLIST,
                        help=f"klayout-pex's netlist (default: {NETLIST.relative_to(ROOT)})")
    parser.add_argument("--magic", type=Path, help="Magic's netlist (default: signoff extract, without extracted =)")
    args = parser.parse_args(argv)
    try:
        if args.step == "extract":
            path, summary = extract(args.jobs)
            print(f"pex: {path.relative_to(ROOT)}, {summary['total_fF']} fF in {summary['seconds']} s")
        else:
            print("\n".join(compare(args.kpex, args.magic)))
    except PexError as error:
        print(f"pex: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
