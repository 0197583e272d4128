import argparse
import datetime
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hilint import check, spec as spec_module

ROOT = check.ROOT
SPEC = ROOT / "template" / "sg13g2_stdcell.yaml"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
WORST = 10
FINISHED_WITH_MARKERS = "Violations were detected in the layout"


class ReportError(RuntimeError):
    pass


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


def ratio(ours, kit):
    if kit <= 0:
        raise ReportError(f"kit DRC time {kit} s cannot be divided by")
    return ours / kit


def by_cell(results):
    """Violations of each cell from each deck."""
    counts = {}
    for deck, _layout_path, findings, _report in results:
        for cell, entries in findings.items():
            per_deck = counts.setdefault(cell, {name: 0 for name in check.RULES})
            per_deck[deck] += sum(entry["count"] for entry in entries.values())
    return counts


def worst_cells(counts, count):
    """The cells with most violations over both decks, most first, ties by name."""
    totals = {cell: sum(per_deck.values()) for cell, per_deck in counts.items()}
    ranked = sorted(totals.items(), key=lambda item: (-item[1], item[0]))
    return [item for item in ranked[:count] if item[1] > 0]


def count_markers(lyrdb):
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{lyrdb}: unreadable marker database: {error}") from None
    items = root.find("items")
    if items is None:
        raise ReportError(f"{lyrdb}: no items section")
    return len(items.findall("item"))


# KIT DRC

def kit_drc(gds, cells, out, jobs):
    python = os.environ.get("PYTHON_EXE", "python3")
    deck = Path(os.environ["PDK_ROOT"]) / KIT_DRC

    def one(cell):
        folder = out / cell
        folder.mkdir(parents=True, exist_ok=True)
        command = [python, str(deck), f"--path={gds}", f"--topcell={cell}", f"--run_dir={folder}",
                   "--no_density", "--mp=1"]
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        reports = list(folder.glob("*_full.lyrdb"))
        # run_drc.py also exits 1 when it finished and found violations
        finished = status == 0 or (status == 1 and FINISHED_WITH_MARKERS in (folder / "run.log").read_text(errors="replace"))
        if not finished or len(reports) != 1:
            raise ReportError(f"kit DRC on {cell} failed (exit {status}, {len(reports)} reports; log {folder / 'run.log'})")
        return cell, count_markers(reports[0])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, cells))


# REPORT

def write(path, command, counts, totals, markers, times, jobs, cells):
    ours, kit = times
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
        f"Made by `{command}` on {datetime.date.today().isoformat()}, which ran the decks and then "
        f"the kit's run_drc.py on the same GDS, {jobs} processes each.",
        "",
        "## Counts by rule",
        "",
        "| rule | violations | cells with violations |",
        "| --- | --- | --- |",
    ]
    for rule, entry in counts.items():
        if entry["not_applicable"] and not entry["cells"]:
            lines.append(f"| {rule} | not applicable | |")
        else:
            lines.append(f"| {rule} | {entry['count']} | {entry['with']} |")
    lines += ["", "## Worst cells", "", "| cell | template deck | guard-ring deck | total |", "| --- | --- | --- | --- |"]
    for cell, total in worst_cells(totals, WORST):
        lines.append(f"| {cell} | {totals[cell]['template']} | {totals[cell]['guardring']} | {total} |")
    lines += [
        "",
        "## Time against the kit's DRC",
        "",
        "The kit's run_drc.py ran once for each cell (`--topcell`), with `--no_density --mp=1`, "
        "because it takes a single top cell and the GDS has one for every cell. Density and "
        "antenna rules were not run. CPU time is the sum over all child processes, so it does not "
        "depend on the number of processes.",
        "",
        "| run | wall (s) | CPU (s) |",
        "| --- | --- | --- |",
        f"| template and guard-ring decks | {ours.wall:.1f} | {ours.cpu:.1f} |",
        f"| kit run_drc.py | {kit.wall:.1f} | {kit.cpu:.1f} |",
        f"| ratio, decks over kit DRC | {ratio(ours.wall, kit.wall):.3f} | {ratio(ours.cpu, kit.cpu):.3f} |",
        "",
        f"Markers from the kit's DRC: {sum(markers.values())}, in "
        f"{sum(1 for value in markers.values() if value)} of the {len(markers)} cells.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hilint.stdcell_report")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/stdcell_report")
    parser.add_argument("--report", default="doc/reports/sg13g2_stdcell.md")
    args = parser.parse_args(argv)
    command = "python -m hilint.stdcell_report" + (f" --jobs {args.jobs}" if argv and "--jobs" in argv else "")
    out = Path(args.out)
    gds = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GDS

    try:
        cells, _every = check.top_cells(gds)
        with Stopwatch() as ours:
            results, counts = check.check(SPEC, [gds], [], list(check.RULES), out / "decks", args.jobs)
        with Stopwatch() as kit:
            markers = kit_drc(gds, cells, out / "kit_drc", args.jobs)
    except (check.CheckError, spec_module.SpecError, ReportError) as error:
        print(f"stdcell report: {error}", file=sys.stderr)
        return 2
    write(args.report, command, counts, by_cell(results), markers, (ours, kit), args.jobs, cells)
    print(f"wrote {args.report}: decks {ours.wall:.1f} s, kit DRC {kit.wall:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
