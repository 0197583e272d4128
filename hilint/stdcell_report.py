import argparse
import datetime
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as db

from hilint import check, gds as gds_module, gitstate, kit, outpath, spec as spec_module

ROOT = check.ROOT
SPEC = ROOT / "template" / "sg13g2_stdcell.yaml"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
REPORT = "doc/reports/sg13g2_stdcell.md"
ALL_CELLS = "HILINT_ALL_CELLS"
GAP_UM = 10
WORST = 10
DECK_NAMES = {"template": "template deck", "guardring": "guard-ring deck"}
FINISHED_WITH_MARKERS = "Violations were detected in the layout"


class ReportError(RuntimeError):
    pass


# READINGS
# One finding of each rule that fires, opened in the layout and described.
# The report gives the marker that its own run finds for the named cell, and
# stops where a rule fires with no reading, or a reading names a cell where
# its rule found nothing.
TRUE = "true"
NOT_ASKED = "not asked for: the kit's template has no guard ring"
READINGS = {
    "template.rail.width": (
        "sg13g2_inv_16", TRUE,
        "Between the straps that end at x = 7.725 and 8.535 um, the VDD rail's lower edge lies one "
        "grid step low (3.555 against 3.56 um), so the rail is 0.445 um wide over 0.81 um. It does no "
        "harm, but it is not the stated 0.44 um."),
    "template.nwell.edge": (
        "sg13g2_dfrbp_1", TRUE,
        "NWell's lower edge rises to 1.85 and 2.215 um over x = 0.935 to 5.22 um and to 1.835 um over "
        "7.315 to 10.655 um, and drops to 1.74 um between them, where the spec states 1.75 um across "
        "the cell."),
    "template.psd.edge": (
        "sg13g2_dfrbp_1", TRUE,
        "pSD has horizontal edges at 1.66, 1.75, 1.835 and 2.225 um, where the spec lists -0.18, 0.18, "
        "1.76 and 3.6 um."),
    "template.pin.m1_track": (
        "sg13g2_a21o_1", TRUE,
        "Pin A2 is a Metal1 box of 0.35 by 0.56 um. Its nearest track crossing (2.88, 0.84 um) lies "
        "0.125 um below its top edge, short of the 0.145 um that half a Via1 room takes, and no other "
        "crossing fits either way round."),
    "template.pin.m2_track": (
        "sg13g2_sdfbbp_1", TRUE,
        "Pin D on Metal2 spans x = 1.645 to 2.205 um, so its centre lies at 1.925 um, one grid step "
        "right of the track at 1.92 um."),
    "ring.ptap.closed": (
        "sg13g2_a21o_1", NOT_ASKED,
        "The VSS tap is a plain stripe under the rail with the NMOS devices above it. The marker is "
        "the stripe, a ring with no hole in a cell that has NMOS gates."),
    "ring.ntap.closed": (
        "sg13g2_a21o_1", NOT_ASKED,
        "The VDD tap is a plain stripe under the rail with the PMOS devices below it, marked as the "
        "VSS stripe is."),
    "ring.ptap.tap": (
        "sg13g2_fill_1", TRUE,
        "An Activ finger 0.16 um wide rises from the VSS stripe to 1.03 um, past the stripe's pSD, "
        "which ends at 0.18 um. That part is n-type and the kit's LVS derives no tap there. It is "
        "joined to the stripe, so it sits at VSS and does no harm."),
    "ring.device.enclosed": (
        "sg13g2_a21o_1", NOT_ASKED,
        "The NMOS gate at x = 1.265 um stands above the VSS stripe with no ring around it, as every "
        "gate of the kit's cells does."),
}


# MEASURES

class Stopwatch:
    """Wall time and the CPU time of the child processes started while it runs."""

    def __enter__(self):
        self.wall = time.monotonic()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = usage.ru_utime + usage.ru_stime
        return self

    def __exit__(self, *exc):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.wall = time.monotonic() - self.wall
        self.cpu = usage.ru_utime + usage.ru_stime - self.cpu
        return False


def ratio(ours, theirs):
    if theirs <= 0:
        raise ReportError(f"kit DRC time {theirs} s cannot be divided by")
    return ours / theirs


def by_cell(results):
    """Violations of each cell from each deck."""
    counts = {}
    for result in results:
        for cell, entries in result.findings.items():
            per_deck = counts.setdefault(cell, {name: 0 for name in DECK_NAMES})
            per_deck[result.run.deck] += sum(entry["count"] for entry in entries.values())
    return counts


def worst_cells(counts, count):
    """The cells with most violations over both decks, most first, ties by name."""
    totals = {cell: sum(per_deck.values()) for cell, per_deck in counts.items()}
    ranked = sorted(totals.items(), key=lambda item: (-item[1], item[0]))
    return [item for item in ranked[:count] if item[1] > 0]


def markers_by_cell(lyrdb):
    """Markers of a marker database, counted by the cell that each is reported in."""
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{lyrdb}: unreadable marker database: {error}") from None
    items = root.find("items")
    if items is None:
        raise ReportError(f"{lyrdb}: no items section")
    counts = Counter()
    for number, item in enumerate(items.findall("item"), 1):
        cell = item.findtext("cell", "").strip()
        if not cell:
            raise ReportError(f"{lyrdb}: marker {number} names no cell")
        counts[cell] += 1
    return dict(counts)


def merged_findings(results):
    """Each cell's entries over both decks."""
    found = {}
    for result in results:
        for cell, entries in result.findings.items():
            found.setdefault(cell, {}).update(entries)
    return found


def opened(counts, findings, readings):
    """(rule, cell, first marker, verdict, text) for every rule that fired."""
    rows = []
    for rule, entry in counts.items():
        if not entry["count"]:
            if rule in readings:
                raise ReportError(f"{rule}: found nothing in this run, but a reading of it is given")
            continue
        if rule not in readings:
            raise ReportError(f"{rule}: {entry['count']} findings and none of them opened")
        cell, verdict, text = readings[rule]
        markers = findings.get(cell, {}).get(rule, {}).get("at", [])
        if not markers:
            raise ReportError(f"{rule}: the reading opens {cell}, where this run found nothing")
        rows.append((rule, cell, markers[0], verdict, text))
    return rows


# ONE TOP CELL
# The kit's runner takes one top cell, so every cell is placed in a row under
# a new one, far enough apart that no rule sees two cells at once.

def place_all(gds, cells, path):
    layout = gds_module.read(gds, ReportError)
    if layout.cell(ALL_CELLS) is not None:
        raise ReportError(f"{gds}: already has a cell {ALL_CELLS}")
    top = layout.create_cell(ALL_CELLS)
    gap = round(GAP_UM / layout.dbu)
    cursor = 0
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            raise ReportError(f"{gds}: cell not found: {name}")
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(cursor - box.left, 0))))
        cursor += box.width() + gap
    outpath.make_folder(Path(path).parent, ReportError)
    layout.write(str(path))
    return ALL_CELLS


# RUNS

def run_decks(gds, out):
    """Each deck in one process over every cell of the GDS; (results, counts, times by deck)."""
    results, times = [], {}
    for deck in DECK_NAMES:
        with Stopwatch() as stopwatch:
            found, _counts = check.check(SPEC, [gds], [], [deck], out / deck, jobs=1)
        results += found
        times[deck] = stopwatch
    return results, check.summarise(list(DECK_NAMES), results), times


def kit_drc(gds, top, out):
    python = os.environ.get("PYTHON_EXE", "python3")
    deck = kit.pdk_root() / KIT_DRC
    outpath.make_folder(out, ReportError)
    command = [python, str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={out}", "--no_density", "--mp=1"]
    with outpath.open_for_writing(out / "run.log", ReportError) as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    reports = list(out.glob("*_full.lyrdb"))
    # run_drc.py also exits 1 when it finished and found violations
    finished = status == 0 or (status == 1 and FINISHED_WITH_MARKERS in (out / "run.log").read_text(errors="replace"))
    if not finished or len(reports) != 1:
        raise ReportError(f"kit DRC on {top} failed (exit {status}, {len(reports)} reports; log {out / 'run.log'})")
    return markers_by_cell(reports[0])


def klayout_version():
    found = subprocess.run(["klayout", "-v"], capture_output=True, text=True).stdout.strip()
    return found or "KLayout of unknown version"


# REPORT

def marker_line(markers, cells):
    placed = {cell: count for cell, count in markers.items() if cell in cells}
    line = (f"Markers from the kit's DRC: {sum(markers.values())}, in {len(placed)} of the {len(cells)} cells"
            + (f" ({', '.join(f'{cell} {count}' for cell, count in sorted(placed.items()))})" if placed else "")
            + ".")
    others = {cell: count for cell, count in markers.items() if cell not in cells}
    if others:
        line += (" Markers reported in cells that are not among the placed cells: "
                 + ", ".join(f"{cell} {count}" for cell, count in sorted(others.items())) + ".")
    return line


def write(path, run, counts, totals, readings, markers, times, cells):
    decks_wall = sum(stopwatch.wall for stopwatch in times["decks"].values())
    decks_cpu = sum(stopwatch.cpu for stopwatch in times["decks"].values())
    kit_time = times["kit"]
    lines = [
        "# The decks on sg13g2_stdcell",
        "",
        f"We ran the template and guard-ring decks on every cell of the kit's sg13g2_stdcell GDS "
        f"({len(cells)} cells), read where the kit installs it, with template/sg13g2_stdcell.yaml. "
        "That spec states the kit's own 9-track template and no guard ring, so the ring width and "
        "spacing rules have nothing to hold the kit's cells to and are reported as not applicable. "
        "The other ring rules still look for a closed ring around each cell's devices. The kit's "
        "cells have plain tap stripes under their rails, so ring.*.closed and ring.device.enclosed "
        "mark nearly every cell.",
        "",
        f"Made by `python -m hilint.stdcell_report` at {run}.",
        "",
        "## Counts by rule",
        "",
        "A rule is not applicable to a cell where the spec gives it nothing to judge (ring width and "
        "spacing) or where no ring was found in that half of the cell, which ring.*.closed reports.",
        "",
        "| rule | violations | cells with violations | cells judged |",
        "| --- | --- | --- | --- |",
    ]
    for rule, entry in counts.items():
        if entry["not_applicable"] and not entry["cells"]:
            lines.append(f"| {rule} | not applicable | | 0 |")
        else:
            lines.append(f"| {rule} | {entry['count']} | {entry['with']} | {entry['cells']} |")
    lines += [
        "",
        "## One finding of each rule, opened",
        "",
        "Each rule that fired has one finding opened in the layout. It is true where the layout differs "
        "from the kit's template as template/sg13g2_stdcell.yaml states it, and not asked for where the "
        "deck reads the layout right but the kit's template has no guard ring to hold it to. The box is "
        "the first marker of the rule in that cell in this run, in um.",
        "",
        "| rule | cell | marker | finding | what the layout shows |",
        "| --- | --- | --- | --- | --- |",
    ]
    for rule, cell, box, verdict, text in readings:
        lines.append(f"| {rule} | {cell} | {' '.join(f'{value:.3f}' for value in box)} | {verdict} | {text} |")
    lines += ["", "## Worst cells", "", "| cell | template deck | guard-ring deck | total |", "| --- | --- | --- | --- |"]
    for cell, total in worst_cells(totals, WORST):
        lines.append(f"| {cell} | {totals[cell]['template']} | {totals[cell]['guardring']} | {total} |")
    lines += [
        "",
        "## Time against the kit's DRC",
        "",
        "Both sides did the same work on the same machine in this one run, one process each. Each deck "
        "ran once over all the cells (`hilint check --jobs 1`). The kit's run_drc.py ran once, with "
        f"`--no_density --mp=1`, on one top cell that places every cell {GAP_UM} um from the next, "
        "which the report builds in its run folder. Density and antenna rules were not run. CPU time "
        "is that of the child processes, KLayout's start included.",
        "",
        "| run | wall (s) | CPU (s) |",
        "| --- | --- | --- |",
    ]
    for deck, stopwatch in times["decks"].items():
        lines.append(f"| {DECK_NAMES[deck]} | {stopwatch.wall:.1f} | {stopwatch.cpu:.1f} |")
    lines += [
        f"| both decks | {decks_wall:.1f} | {decks_cpu:.1f} |",
        f"| kit run_drc.py | {kit_time.wall:.1f} | {kit_time.cpu:.1f} |",
        f"| both decks over the kit's DRC | {ratio(decks_wall, kit_time.wall):.3f} | {ratio(decks_cpu, kit_time.cpu):.3f} |",
        "",
        marker_line(markers, cells),
    ]
    outpath.write_text(path, "\n".join(lines) + "\n", ReportError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hilint.stdcell_report")
    parser.add_argument("--out", default="build/stdcell_report")
    parser.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        gds = kit.pdk_root() / KIT_GDS
        cells, _every = check.top_cells(gds)
        top = place_all(gds, cells, out / "all_cells.gds")
        run = (f"{gitstate.describe([args.report])}, {klayout_version()}, "
               f"{os.cpu_count()} cores, {datetime.date.today().isoformat()}")
        results, counts, deck_times = run_decks(gds, out / "decks")
        readings = opened(counts, merged_findings(results), READINGS)
        with Stopwatch() as kit_time:
            markers = kit_drc(out / "all_cells.gds", top, out / "kit_drc")
        write(args.report, run, counts, by_cell(results), readings, markers, {"decks": deck_times, "kit": kit_time},
              cells)
    except (check.CheckError, kit.KitError, spec_module.SpecError, ReportError) as error:
        print(f"stdcell report: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.report}: decks {sum(t.cpu for t in deck_times.values()):.1f} s CPU, kit DRC {kit_time.cpu:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
