import argparse
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

from hilint import cml_bench, gitstate

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cml_delay.limits.toml"
SCHEMATIC = ROOT / "cells" / "cdl" / "cml_delay.cdl"
RUN = ROOT / "build" / "signoff" / "cml_delay" / "spec"
LAYOUT = ROOT / "build" / "cml" / "cml_delay.gds"
RESULTS = ROOT / "doc" / "reports" / "cml_delay_schematic.md"
POST_LAYOUT = ROOT / "doc" / "reports" / "cml_delay.md"
PICTURE = ROOT / "doc" / "cml_delay.png"
CODE_PLOT = ROOT / "doc" / "reports" / "cml_delay_code.png"
EYE_PLOT = ROOT / "doc" / "reports" / "cml_delay_eye.png"
EXTRACTED = ROOT / "build" / "pex" / "cml_delay.spice"
PEX_SUMMARY = ROOT / "build" / "pex" / "summary.json"
STEP_LIMIT = 0.05          # ps, the locked rows step1 to step7
EYE_CORNER = "tt"
STEP_RUNS = ROOT / "build" / "cml_step"
FINE_STEPS = 50            # time steps per bit of the step check
BENCHES = ("dc", "delay", "rate")
PATHS = ROOT / "doc" / "reports" / "cml_path_length.md"
STUDY = ROOT / "build" / "cml_study"
PICTURE_WIDTH, PICTURE_HEIGHT = 340, 2000
LINE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")


class ReportError(RuntimeError):
    pass


# RUN LOGS

def read_log(path):
    """Every figure that a bench printed, name -> values in the order printed."""
    if not path.is_file():
        raise ReportError(f"no bench log {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: not 'name = number': {line!r}")
        figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise ReportError(f"{path}: no figure")
    return figures


def limits(path=LIMITS):
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not data.get("corner") or not data.get("spec"):
        raise ReportError(f"{path} has no [[corner]] or no [[spec]]")
    return data["corner"], data["spec"]


def bench_folder(run, bench):
    """A run is one folder of bench folders, or a map of bench to such a folder."""
    if isinstance(run, dict):
        if bench not in run:
            raise ReportError(f"no run of the {bench} bench")
        return run[bench]
    return run


def values(run, row, corner):
    """The row's figure at a corner: (least, greatest, where), over the temperatures that the row asks for."""
    bench, name = row["figure"].split(".", 1)
    run = bench_folder(run, bench)
    temps = row.get("at", {}).get("temp")
    folders = [f"{corner}_temp_{temp}" for temp in temps] if temps else [corner]
    found = []
    for folder in folders:
        figures = read_log(run / bench / folder / "command.log")
        if name not in figures:
            raise ReportError(f"{run / bench / folder / 'command.log'}: no {name}")
        found += [(value, folder) for value in figures[name]]
    least, greatest = min(found), max(found)
    where = greatest[1] if "max" in row else least[1]
    return least[0], greatest[0], where.replace(f"{corner}_temp_", "") + " C" if temps else ""


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cell_text(least, greatest, where):
    text = f"{least:.4g}" if f"{least:.4g}" == f"{greatest:.4g}" else f"{least:.4g} to {greatest:.4g}"
    return f"{text} ({where})" if where else text


def results(run=RUN, limits_path=LIMITS):
    corners, rows = limits(limits_path)
    names = [corner["name"] for corner in corners]
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows:
        cells = [cell_text(*values(run, row, name)) for name in names]
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + " |")
    delays = ["| code | " + " | ".join(f"{name} rise | {name} fall" for name in names) + " |",
              "|---|" + "---|---|" * len(names)]
    logs = {name: read_log(bench_folder(run, "delay") / "delay" / name / "command.log") for name in names}
    for code in range(8):
        cells = []
        for name in names:
            for edge in ("rise", "fall"):
                key = f"delay{code}_{edge}_ps"
                if key not in logs[name]:
                    raise ReportError(f"delay log of {name} has no {key}")
                cells.append(f"{logs[name][key][0]:.2f}")
        delays.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines, delays


def report_part(run, part):
    report = run.parent / "report.json"
    try:
        return json.loads(report.read_text())[part]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read the {part} of {report}: {error}") from None


def inputs_of(run):
    return report_part(run, "inputs")


def figures_of(run):
    return report_part(run, "figures")


def hash_in_run(run, path):
    """The file's hash in the run's report.json, which must be the file's now."""
    inputs = inputs_of(run)
    key = str(path.relative_to(ROOT))
    if not path.is_file():
        raise ReportError(f"no {key}")
    now = hashlib.sha256(path.read_bytes()).hexdigest()
    if inputs.get(key) != now:
        raise ReportError(f"the last run in {run.parent} was not on the present {key}")
    return now


def schematic_of_run(run=RUN, schematic=SCHEMATIC):
    return hash_in_run(run, schematic)


def simulate_schematic(benches=BENCHES):
    """Each bench on the schematic alone (signoff sim --schematic); returns bench -> spec folder."""
    folders = {}
    for bench in benches:
        result = subprocess.run(["signoff", "sim", "signoff/cml_delay.toml", bench, "--schematic"],
                                cwd=ROOT, capture_output=True, text=True)
        log = ROOT / "build" / "signoff" / f"cml_delay.sim.{bench}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ReportError(f"signoff sim of {bench} exited {result.returncode}; log {log}")
        folders[bench] = ROOT / "build" / "signoff" / f"cml_delay.sim.{bench}" / "spec"
    return folders


def write_results(out=RESULTS):
    before = hashlib.sha256(SCHEMATIC.read_bytes()).hexdigest()
    run = simulate_schematic()
    if hashlib.sha256(SCHEMATIC.read_bytes()).hexdigest() != before:
        raise ReportError(f"{SCHEMATIC.relative_to(ROOT)} changed while its benches ran")
    table, delays = results(run)
    rates = rate_table(rate_logs(run, [corner["name"] for corner in limits()[0]]))
    made = f"{gitstate.describe([str(out.relative_to(ROOT))])}, {date.today().isoformat()}"
    return _write(out, [
        "# CML delay on its schematic",
        "",
        "Written by `python -m hilint.cml_report results`, which runs each bench on the schematic",
        f"alone (`signoff sim signoff/cml_delay.toml BENCH --schematic`), sha256 {before[:12]}, at",
        f"{made}. A DC row that asks for three",
        "temperatures gives its worst one in brackets. Two values are the least and the greatest that",
        "the bench printed at that corner.",
        "",
        *table,
        "",
        "## Delay per code (ps)",
        "",
        *delays,
        "",
        "## Rate per code",
        "",
        "The highest PRBS7 rate at which each code's eye opens to half its DC differential swing.",
        "",
        *rates,
    ])


def code_table(run, corners):
    """Delay of each code and edge, and each step marked met or missed against STEP_LIMIT."""
    lines = ["| corner | code | rise (ps) | fall (ps) | step (ps) | step at least 0.05 ps |",
             "|---|---|---|---|---|---|"]
    misses = []
    for corner in corners:
        figures = read_log(bench_folder(run, "delay") / "delay" / corner / "command.log")
        for code in range(8):
            try:
                rise, fall = figures[f"delay{code}_rise_ps"][0], figures[f"delay{code}_fall_ps"][0]
                step = figures[f"step{code}_ps"][0] if code else None
            except KeyError as error:
                raise ReportError(f"delay log at {corner} has no {error}") from None
            if step is None:
                lines.append(f"| {corner} | 0 | {rise:.2f} | {fall:.2f} | | |")
                continue
            met = step >= STEP_LIMIT
            if not met:
                misses.append((corner, code, step))
            lines.append(f"| {corner} | {code} | {rise:.2f} | {fall:.2f} | {step:.3f} | {'met' if met else 'missed'} |")
    return lines, misses


def vce_table(run, corners):
    """Highest and lowest VCE of each HBT type at each temperature of the dc bench."""
    names = ("vce_npn13g2_v", "vce_npn13g2v_v", "vce_least_npn13g2_v", "vce_least_npn13g2v_v")
    lines = ["| corner | temperature (C) | highest npn13G2 (V) | highest npn13G2V (V) | lowest npn13G2 (V) | "
             "lowest npn13G2V (V) |", "|---|---|---|---|---|---|"]
    folder = bench_folder(run, "dc") / "dc"
    for corner in corners:
        temps = sorted((path.name.split("_temp_")[1] for path in folder.glob(f"{corner}_temp_*")), key=float)
        if not temps:
            raise ReportError(f"no dc run at {corner} with a temperature in {folder}")
        for temp in temps:
            figures = read_log(folder / f"{corner}_temp_{temp}" / "command.log")
            try:
                values = [max(figures[name]) for name in names[:2]] + [min(figures[name]) for name in names[2:]]
            except KeyError as error:
                raise ReportError(f"dc log at {corner}, {temp} C has no {error}") from None
            lines.append(f"| {corner} | {temp} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
    return lines


def rate_logs(run, corners):
    """Each corner's rate log as name -> first value, which must give every code's rate, the
    least and its code."""
    logs = {}
    for corner in corners:
        path = bench_folder(run, "rate") / "rate" / corner / "command.log"
        figures = read_log(path)
        wanted = [f"rate{code}_gbps" for code in range(8)] + ["max_gbps", "max_code"]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise ReportError(f"{path}: no {', '.join(missing)}")
        logs[corner] = {name: values[0] for name, values in figures.items()}
    return logs


def step_rows(run, corner_rows, logs, out=STEP_RUNS, steps_per_ui=FINE_STEPS):
    """At each corner, the code that sets the least rate run again at that rate with a finer
    time step, on the netlist and header that the sign-off run handed to the bench."""
    jobs = []
    for row in corner_rows:
        name = row["name"]
        figures = logs[name]
        code, rate = int(figures["max_code"]), figures["max_gbps"]
        folder = bench_folder(run, "rate") / "rate" / name
        key = cml_bench.eye_name(code, rate)
        if key not in figures or f"dc_diff{code}_mv" not in figures:
            raise ReportError(f"{folder / 'command.log'}: no {key} or dc_diff{code}_mv")
        corner = cml_bench.Corner(name, float(row["vdd"]), float(row["params"]["vddl"]), str(row["temp"]),
                                  folder / "header.spice", folder / "cells.spice", out / name)
        jobs.append((name, code, rate, figures[key], figures[f"dc_diff{code}_mv"],
                     lambda corner=corner, code=code, rate=rate: cml_bench.rate_run(corner, code, rate,
                                                                                  steps_per_ui=steps_per_ui)))
    results = cml_bench.run_all([job[-1] for job in jobs], len(jobs))
    lines = [f"| corner | code | rate (Gb/s) | eye, bench (mV) | eye, 1/{steps_per_ui} bit (mV) | difference (% of swing) |",
             "|---|---|---|---|---|---|"]
    for (name, code, rate, eye, swing, _), (opening, _) in zip(jobs, results):
        difference = (eye - opening * 1e3) / swing * 100
        lines.append(f"| {name} | {code} | {rate:g} | {eye:.1f} | {opening * 1e3:.1f} | {difference:+.2f} |")
    return lines


def rate_table(logs):
    """Highest opening rate of each code at each corner, and the least over the codes."""
    corners = list(logs)
    lines = ["| code | " + " | ".join(f"{corner} (Gb/s)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for code in range(8):
        lines.append(f"| {code} | " + " | ".join(f"{logs[corner][f'rate{code}_gbps']:g}" for corner in corners) + " |")
    lines.append("| least | " + " | ".join(f"{logs[corner]['max_gbps']:g} (code {logs[corner]['max_code']:.0f})"
                                           for corner in corners) + " |")
    return lines


def plot_codes(run, corners, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner in corners:
        figures = read_log(bench_folder(run, "delay") / "delay" / corner / "command.log")
        for edge, style in (("rise", "-o"), ("fall", "--s")):
            axes.plot(range(8), [figures[f"delay{code}_{edge}_ps"][0] for code in range(8)], style,
                      label=f"{corner} {edge}", markersize=4)
    axes.set_xlabel("code")
    axes.set_ylabel("delay (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def plot_eye(run, corner, rates, out):
    """Each given code's differential output at its highest rate that opens, folded over two bit times."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    import numpy
    figure, axes = pyplot.subplots(1, len(rates), figsize=(4 * len(rates), 3.2), dpi=100, sharey=True)
    for axis, (code, rate) in zip(axes, sorted(rates.items())):
        unit = 1e-9 / rate
        wave = bench_folder(run, "rate") / "rate" / corner / f"rate_code{code}_{rate:g}" / "wave.txt"
        if not wave.is_file():
            raise ReportError(f"no waveform {wave}")
        time, (value,) = cml_bench.read_columns(wave, 1)
        time, value = numpy.asarray(time, float), numpy.asarray(value, float)
        start = cml_bench.LEAD_BITS * unit
        keep = time >= start
        phase = ((time[keep] - start) % (2 * unit)) / unit
        order = (time[keep] - start) // (2 * unit)
        for trace in sorted(set(order.tolist())):
            chosen = order == trace
            axis.plot(phase[chosen], value[keep][chosen] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
        axis.set_title(f"code {code}, {rate:g} Gb/s, {corner}")
        axis.set_xlabel("time (bit times)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("OUTP - OUTN (mV)")
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def write_layout(out=POST_LAYOUT, run=RUN, picture=PICTURE):
    """The tables of the last full sign-off run, which must have judged the present layout and
    klayout-pex netlist, with the delay and eye plots and the picture of the layout."""
    # the tree's state before this report writes its plots and picture
    made = f"{gitstate.describe([str(out.relative_to(ROOT))])}, {date.today().isoformat()}"
    schematic = hash_in_run(run, SCHEMATIC)
    layout = hash_in_run(run, LAYOUT)
    extracted = hash_in_run(run, EXTRACTED)
    figures = figures_of(run)
    if "cml_delay.wiring_fF" not in figures:
        raise ReportError(f"{run.parent / 'report.json'} has no cml_delay.wiring_fF: the run extracted no layout")
    try:
        pex = json.loads(PEX_SUMMARY.read_text())
        pex_seconds = pex["seconds"]
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read {PEX_SUMMARY}: {error}") from None
    corner_rows = limits()[0]
    corners = [corner["name"] for corner in corner_rows]
    table, _ = results(run)
    codes, misses = code_table(run, corners)
    vces = vce_table(run, corners)
    rates = rate_logs(run, corners)
    eye = rates[EYE_CORNER]
    shown = {code: eye[f"rate{code}_gbps"] for code in sorted({0, 7, int(eye["max_code"])})}
    steps = step_rows(run, corner_rows, rates)
    plot_codes(run, corners, CODE_PLOT)
    plot_eye(run, EYE_CORNER, shown, EYE_PLOT)
    from hilint import block, block_report
    try:
        block_report.render(LAYOUT, picture, pixels=(PICTURE_WIDTH, PICTURE_HEIGHT))
    except block.BlockError as error:
        raise ReportError(str(error)) from None
    missed = ", ".join(f"code {code} at {corner} ({step:.3f} ps)" for corner, code, step in misses) or "none"
    _write(out, [
        "# CML delay after extraction",
        "",
        "Written by `python -m hilint.cml_report layout` (`make cml-layout-report`) from the bench logs",
        f"of the last `signoff run signoff/cml_delay.toml` ({made}). That run judged",
        f"build/cml/cml_delay.gds (sha256 {layout[:12]}) against the schematic (sha256 {schematic[:12]}),",
        f"and its benches ran on the netlist of klayout-pex (sha256 {extracted[:12]}), with",
        f"{figures['cml_delay.wiring_fF']:.0f} fF of wiring capacitance, coupling included, and no wire",
        f"resistance. The extraction took {pex_seconds:.0f} s (`make pex`). A DC row that asks for three",
        "temperatures gives its worst one in brackets. Two values are the least and the greatest that",
        "the bench printed at that corner.",
        "",
        *table,
        "",
        "## Delay per code",
        "",
        "A step is the lesser of the rising and the falling edge's steps from the code below.",
        f"Codes whose step misses: {missed}.",
        "",
        f"![Delay against code]({CODE_PLOT.name})",
        "",
        *codes,
        "",
        "## VCE at each temperature",
        "",
        "Highest VCE over the devices of each type in the dc bench, at codes 0 and 7, each input state,",
        f"and with VDDL and the code at 0 V, and lowest over the devices that carry at least {cml_bench.CONDUCTING * 1e3:g} mA.",
        "No limit applies to the lowest, which shows a device near saturation.",
        "",
        *vces,
        "",
        "## Rate per code",
        "",
        "The highest PRBS7 rate at which each code's eye opens to half the DC differential swing, from",
        f"{cml_bench.RATE_STEPS + 1} fixed steps of a bisection that starts at {cml_bench.RATE_FIRST:g} Gb/s. The max_rate",
        "rows take the least over the codes.",
        "",
        *rate_table(rates),
        "",
        f"![Eye diagram]({EYE_PLOT.name})",
        "",
        f"The eyes above are codes {', '.join(str(code) for code in shown)} at {EYE_CORNER}, each at its own highest",
        "rate, folded over two bit times after the lead bits.",
        "",
        "## Time step of the rate bench",
        "",
        f"The rate bench's largest time step is 1/{cml_bench.STEPS_PER_UI} of a bit. This report runs the code that sets",
        f"the least rate at each corner again at that rate with a step of 1/{FINE_STEPS} of a bit, on the same",
        "netlist and models, and compares the eye openings.",
        "",
        *steps,
    ])
    return out, misses


def _write(out, lines):
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# PATH LENGTH STUDY

VARIANTS = {"one": "one extra stage", "two": "two extra stages"}


def one_extra_stage(text):
    """The schematic with the long path's last stage taken out."""
    if text.count("\nXL3 ") != 1 or text.count("\nXL2 L1P L1N L2P L2N ") != 1:
        raise ReportError("the schematic's long path is not XL1 to XL3 as the study expects")
    text = text.replace("\nXL2 L1P L1N L2P L2N ", "\nXL2 L1P L1N LP LN ")
    return "\n".join(line for line in text.split("\n") if not line.startswith("XL3 "))


def run_variant(name, schematic):
    folder = STUDY / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cml_delay.cdl").write_text(schematic)
    config = folder / f"cml_path_{name}.toml"
    committed = (ROOT / "signoff" / "cml_delay.toml").read_text()
    benches = committed[committed.index("[[bench]]"):]
    config.write_text("\n".join([
        'include = "signoff/cml_delay.limits.toml"',
        f'name = "cml_path_{name}"',
        "[library]",
        'cells = ["cml_delay"]',
        'layout = ""',
        f'schematic = "{(folder / "cml_delay.cdl").relative_to(ROOT)}"',
        benches]))
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "delay", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"signoff sim of {name} exited {result.returncode}; log {folder / 'sim.log'}")
    return ROOT / "build" / "signoff" / f"cml_path_{name}.sim.delay" / "spec"


def path_rows(runs, corners):
    lines = ["| long path | corner | code 0 (ps) | code 7 (ps) | range (ps) | least step (ps) | most crossings |",
             "|---|---|---|---|---|---|---|"]
    for name, run in runs.items():
        for corner in corners:
            figures = read_log(run / "delay" / corner / "command.log")
            try:
                steps = [figures[f"step{code}_ps"][0] for code in range(1, 8)]
                line = (f"| {VARIANTS[name]} | {corner} | {figures['delay0_ps'][0]:.2f} | {figures['delay7_ps'][0]:.2f} | "
                        f"{figures['range_ps'][0]:.2f} | {min(steps):.3f} | {figures['crossings_max'][0]:.0f} |")
            except KeyError as error:
                raise ReportError(f"delay log of {name} at {corner} has no {error}") from None
            lines.append(line)
    return lines


def write_paths(out=PATHS):
    schematic = SCHEMATIC.read_text()
    runs = {"one": run_variant("one", one_extra_stage(schematic)), "two": run_variant("two", schematic)}
    corners = [corner["name"] for corner in limits()[0]]
    made = f"{gitstate.describe([str(out.relative_to(ROOT))])}, {date.today().isoformat()}"
    return _write(out, [
        "# Length of the long path",
        "",
        "Written by `python -m hilint.cml_report paths`, which runs the delay bench",
        "(`signoff sim ... delay --schematic`) on cells/cdl/cml_delay.cdl and on a copy without",
        f"XL3 ({made}). Delays are the mean of the rising and falling edge; a step is the",
        "lesser of the two edges' steps and the range the lesser of their ranges.",
        "",
        *path_rows(runs, corners),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hilint.cml_report")
    parser.add_argument("report", choices=["results", "layout", "paths"])
    args = parser.parse_args(argv)
    writers = {"results": write_results, "layout": lambda: write_layout()[0], "paths": write_paths}
    try:
        out = writers[args.report]()
    except ReportError as error:
        print(f"cml_report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
