#!/usr/bin/env python3
# =============================================================================
# datasheet.py : generates the datasheet curves and result tables
# =============================================================================
"""Generate the curves and tables of doc/datasheet.rst and README.md.

Every PNG named doc/curve_*.png and every block between the marker comments
of doc/datasheet.rst and README.md is written by this script and must not be
edited by hand.

    figures   reads the runs of `make datasheet` under build/datasheet and
              writes the curves, the curve section and the layout table
    tables    reads the sign-off reports (report.json and spec/table.md of
              each configuration) and writes the characteristics table of
              the datasheet and the results table of the README
"""

import argparse
import datetime
import hashlib
import json
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.rst"
README = ROOT / "README.md"

CONFIGS = ("signoff/chevlo.toml", "signoff/chevlo_ea.toml", "signoff/chevlo_comp.toml")
README_CONFIG = "signoff/chevlo.toml"

BLOCKS = {
    "chevlo_bias": "bias",
    "chevlo_ea": "amplifier",
    "chevlo_comp": "compensation",
    "chevlo_pass": "pass array",
    "chevlo_div": "divider",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class DatasheetError(RuntimeError):
    pass


# --- Marker blocks ------------------------------------------------------------------

def rst_markers(name):
    return (f".. begin generated {name} (doc/datasheet.py)", f".. end generated {name}")


def md_markers(name):
    return (f"<!-- begin generated {name} (doc/datasheet.py) -->", f"<!-- end generated {name} -->")


def replace_block(text, markers, body, where):
    """Text with the lines between the two marker lines replaced by body."""
    begin, end = markers
    lines = text.split("\n")
    starts = [number for number, line in enumerate(lines) if line.strip() == begin]
    ends = [number for number, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"{where}: needs exactly one '{begin}' line followed by one '{end}' line")
    inner = ["", *body.strip("\n").split("\n"), ""]
    return "\n".join(lines[:starts[0] + 1] + inner + lines[ends[0]:])


def write_all(updates):
    """Write every (path, text) pair, only after all of them were built."""
    for path, text in updates:
        scratch = path.with_name(path.name + ".new")
        scratch.write_text(text)
        os.replace(scratch, path)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


# --- Configurations ---------------------------------------------------------------------

@dataclass
class Row:
    name: str
    about: str
    unit: str
    limit: str
    stretch: bool
    corners: list
    cell: str


@dataclass
class Config:
    name: str
    path: str
    rows: list
    drawn: dict


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def number_text(value):
    return f"{value:g}"


def load_config(path, root=ROOT):
    """Rows and drawn cells of one configuration and the file it includes."""
    path = Path(path)
    full = path if path.is_absolute() else root / path
    own = load_toml(full)
    parts = []
    if "include" in own:
        parts.append(load_toml(root / own["include"]))
    parts.append(own)
    rows, drawn = [], {}
    for part in parts:
        for cell in part.get("cell", []):
            if cell.get("layout"):
                drawn[cell["name"]] = cell["layout"]
        for spec in part.get("spec", []):
            if ("min" in spec) == ("max" in spec):
                raise DatasheetError(f"{path}: row {spec.get('name')} needs exactly one of min and max")
            limit = f"at least {number_text(spec['min'])}" if "min" in spec else f"at most {number_text(spec['max'])}"
            rows.append(Row(spec["name"], spec["about"], spec["unit"], limit, bool(spec.get("stretch")),
                            list(spec.get("corners", [])), spec.get("cell", "")))
    return Config(full.stem, str(path), rows, drawn)


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def drawn_blocks(config, row):
    return [BLOCKS.get(name, name) for name in config.drawn if not row.cell or name == row.cell]


def netlist_text(config, row):
    """How the row's circuit was simulated, from the drawn cells."""
    blocks = drawn_blocks(config, row)
    return f"{joined(blocks)} extracted" if blocks else "schematic"


# --- Sign-off reports -------------------------------------------------------------------

@dataclass
class Result:
    row: Row
    worst: str
    corner: str
    status: str
    netlist: str


@dataclass
class Run:
    config: Config
    verdict: str
    date: str
    inputs: dict
    results: list


def read_report(folder, config):
    """Parse report.json and spec/table.md of one configuration's run."""
    folder = Path(folder)
    report_path = folder / "report.json"
    table_path = folder / "spec" / "table.md"
    for path in (report_path, table_path):
        if not path.is_file():
            raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(report_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{report_path}: not a report")
    if report.get("name") != config.name:
        raise DatasheetError(f"{report_path}: report of {report.get('name')!r}, not of {config.name}")
    verdict = report.get("verdict")
    figures = report.get("figures")
    inputs = report.get("inputs")
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        items = None
    if not isinstance(verdict, str) or not verdict or not isinstance(figures, dict) \
            or not isinstance(inputs, dict) or not isinstance(items, list):
        raise DatasheetError(f"{report_path}: lacks its verdict, figures, inputs or spec items")
    pending = {item.get("name"): item.get("pending") for item in items if isinstance(item, dict)}

    for cell, layout in config.drawn.items():
        if layout not in inputs:
            raise DatasheetError(f"{report_path}: the run did not read {layout}, the layout of {cell}")

    lines = table_lines(table_path)
    results = []
    for row in config.rows:
        entry = lines.get(row.about)
        if entry is None:
            raise DatasheetError(f"{table_path}: lacks row {row.name} ({row.about})")
        results.append(result_of(row, entry, figures.get(f"spec.{row.name}"), pending.get(row.name),
                                 netlist_text(config, row), table_path))
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return Run(config, verdict, stamp.date().isoformat(), inputs, results)


def table_lines(path):
    """Rows of the report's table.md, keyed by their description."""
    text = path.read_text(errors="replace").strip().split("\n")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-: "):
        raise DatasheetError(f"{path}: not a sign-off table (header {cells[0] if cells else None})")
    rows = {}
    for number, fields in enumerate(cells[2:], start=3):
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} cells, not {len(TABLE_HEADER)}")
        if fields[0] in rows:
            raise DatasheetError(f"{path}: line {number} repeats row '{fields[0]}'")
        rows[fields[0]] = dict(zip(TABLE_HEADER, fields))
    return rows


def result_of(row, entry, figure, pending, netlist, where):
    if entry["Limit"] != row.limit or entry["Unit"] != row.unit:
        raise DatasheetError(f"{where}: row {row.name} has limit '{entry['Limit']} {entry['Unit']}', "
                             f"the configuration '{row.limit} {row.unit}'")
    status = entry["Status"]
    stretch = status.endswith("(stretch)")
    if stretch != row.stretch:
        raise DatasheetError(f"{where}: row {row.name} stretch status disagrees with the configuration")

    if status == "not measured":
        if figure is not None:
            raise DatasheetError(f"{where}: row {row.name} not measured but has a figure in report.json")
        text = "pending" if pending else "not measured"
        corner = ", ".join(row.corners) if row.corners else "every corner"
        return Result(row, "not measured", corner, text, netlist)

    if status.startswith("met"):
        text = "met"
    elif status.startswith("missed"):
        text = "missed, pending" if pending else "missed"
    else:
        raise DatasheetError(f"{where}: row {row.name} has status '{status}'")
    if stretch:
        text += " (stretch)"

    try:
        worst = float(entry["Worst"])
    except ValueError:
        raise DatasheetError(f"{where}: row {row.name} has worst figure '{entry['Worst']}'") from None
    if not isinstance(figure, (int, float)) or isinstance(figure, bool) or not math.isfinite(figure):
        raise DatasheetError(f"{where}: row {row.name} has no figure spec.{row.name} in report.json")
    if not math.isclose(worst, figure, rel_tol=1e-4, abs_tol=1e-12):
        raise DatasheetError(f"{where}: row {row.name} worst {entry['Worst']} disagrees with "
                             f"report.json ({figure})")
    if not entry["Where"]:
        raise DatasheetError(f"{where}: row {row.name} has no corner")
    return Result(row, f"{entry['Worst']} {row.unit}", corner_text(entry["Where"]), text, netlist)


def corner_text(where):
    """'ss_cold vdd=1.6' as 'ss_cold, 1.6 V', 'tt sample 22' as 'tt, sample 22'."""
    words = where.replace(",", " ").split()
    parts, index = [words[0]], 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 2
            continue
        if word == "3sigma":
            parts.append(" ".join(["3 sigma"] + words[index + 1:]))
            break
        name, _, value = word.partition("=")
        if name == "vdd":
            parts.append(f"{value} V")
        elif name == "tramp":
            parts.append(f"{value[:-1]} {value[-1]}s ramp" if value[-1:] in "unm" else f"{value} s ramp")
        else:
            parts.append(word)
        index += 1
    return ", ".join(parts)


# --- Commit of a run ------------------------------------------------------------------------

def git(*args, root=ROOT):
    done = subprocess.run(["git", *args], cwd=root, capture_output=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def check_inputs(runs, commit, root=ROOT):
    """The short commit whose files hash as every report's inputs do.

    A report holds no commit, so the files it names are compared with those
    of the commit. Files under build/ are generated and are skipped.
    """
    short = git("rev-parse", "--short", commit, root=root).decode().strip()
    differ = []
    for run in runs:
        for name, digest in sorted(run.inputs.items()):
            path = os.path.normpath(name)
            if path.startswith("build" + os.sep):
                continue
            try:
                data = git("show", f"{short}:./{path}", root=root)
            except DatasheetError:
                differ.append(f"{path} (not in {short})")
                continue
            if hashlib.sha256(data).hexdigest() != digest:
                differ.append(path)
    if differ:
        raise DatasheetError(f"the reports were not made on commit {short}: {', '.join(sorted(set(differ)))} "
                             "differ; give the run's commit with --commit")
    return short


# --- Characteristics tables -------------------------------------------------------------------

def run_sentence(runs, commit):
    dates = sorted({run.date for run in runs})
    named = joined([f"``{run.config.path}`` (SIGNOFF {run.verdict})" for run in runs])
    reports = "report" if len(runs) == 1 else "reports"
    return (f"The table below is generated by ``doc/datasheet.py`` from the sign-off {reports} of "
            f"``signoff run`` on {named}, on the circuits of commit {commit}, {' and '.join(dates)}.")


def rst_characteristics(runs, commit):
    lines = [run_sentence(runs, commit), "", ".. list-table::", "   :header-rows: 1",
             "   :widths: 14 30 12 12 14 12 16", ""]
    header = ["Row", "Figure", "Limit", "Worst", "Corner", "Status", "Netlist"]
    for index, cell in enumerate(header):
        lines.append(("   * - " if index == 0 else "     - ") + cell)
    for run in runs:
        for result in run.results:
            cells = [f"``{result.row.name}``", result.row.about, f"{result.row.limit} {result.row.unit}",
                     result.worst, result.corner, result.status, result.netlist]
            for index, cell in enumerate(cells):
                lines.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(lines)


def md_results(run, commit):
    sentence = run_sentence([run], commit).replace("``", "`")
    blocks = {tuple(drawn_blocks(run.config, row)) for row in run.config.rows}
    if blocks == {()}:
        sentence += " Every row was simulated from the schematics."
    elif len(blocks) == 1:
        sentence += (f" Every row was simulated with the {joined(list(blocks.pop()))} extracted from "
                     "their layout and the other blocks from their netlists.")
    header = ["Row", "Figure", "Limit", "Worst", "Corner", "Status"]
    body = [[f"`{result.row.name}`", result.row.about, f"{result.row.limit} {result.row.unit}",
             result.worst, result.corner, result.status] for result in run.results]
    widths = [max(len(line[index]) for line in [header, *body]) for index in range(len(header))]

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([sentence, "", line(header), rule, *(line(cells) for cells in body)])


def tables(report_root, commit, datasheet=DATASHEET, readme=README, root=ROOT, configs=CONFIGS,
           readme_config=README_CONFIG):
    runs = []
    for path in configs:
        config = load_config(path, root)
        runs.append(read_report(Path(report_root) / config.name, config))
    commit = check_inputs(runs, commit, root)
    main = next(run for run in runs if run.config.path == readme_config)
    for path in (datasheet, readme):
        if not path.is_file():
            raise DatasheetError(f"{path}: missing")
    sheet = replace_block(datasheet.read_text(), rst_markers("characteristics"),
                          rst_characteristics(runs, commit), datasheet)
    notes = replace_block(readme.read_text(), md_markers("results"), md_results(main, commit), readme)
    write_all([(datasheet, sheet), (readme, notes)])


# --- Curves ------------------------------------------------------------------------------------

CURVE_CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = ("#1f5fa8", "#c0392b", "#2a8a3e", "#8e44ad")
LOADS = {1: "5 uA, low range", 2: "1 mA, low range", 3: "50 uA, high range", 4: "10 mA, high range"}


def run_folder(runs, bench, folder):
    path = Path(runs) / bench / "spec" / bench / folder
    if not path.is_dir():
        raise DatasheetError(f"{path}: missing, run make datasheet first")
    return path


def waves(path, vectors):
    """Scale and real vectors of a transient wrdata file."""
    import loop_pm

    try:
        scale, values = loop_pm.read_columns(path, vectors, complex_values=False)
    except loop_pm.LoopDataError as error:
        raise DatasheetError(str(error)) from None
    return scale, values


def stamp_of(folders):
    """Commit and date of the runs behind the curves."""
    commit = git("rev-parse", "--short", "HEAD").decode().strip()
    if git("status", "--porcelain", "--", "ip", "benches", "signoff", "layout").strip():
        commit += " with local changes"
    newest = max((Path(folder) / "run.log").stat().st_mtime for folder in folders)
    date = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).date().isoformat()
    return commit, date


def new_figure(rows=1, columns=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, squeeze=False, **options)
    return plt, figure, axes


def finish(plt, figure, name, footer):
    for axis in figure.axes:
        axis.grid(True, color="#dddddd", linewidth=0.6)
        axis.tick_params(labelsize=8)
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    target = DOC / f"curve_{name}.png"
    figure.savefig(target)
    plt.close(figure)
    size = target.stat().st_size
    if size > 100_000:
        raise DatasheetError(f"{target}: {size} bytes, over 100 kB")
    print(f"wrote {target.relative_to(ROOT)} ({size} bytes)")


def curves(runs):
    sys.path.insert(0, str(ROOT / "benches"))
    import numpy as np
    import loop_pm

    step = [run_folder(runs, "step", f"{corner}_vdd_1.6") for corner in CURVE_CORNERS]
    loop = run_folder(runs, "loop", "tt")
    psr = [run_folder(runs, "psr", f"{corner}_vdd_1.6") for corner in ("tt", "ss_cold", "ss_hot", "ff_hot")]
    start = [run_folder(runs, "start", f"tt_tramp_{ramp}") for ramp in ("1u", "100u")]
    dc = run_folder(runs, "dc", "tt")
    commit, date = stamp_of([*step, loop, *psr, *start, dc])
    footer = f"make datasheet, commit {commit}, {date}; transistor simulation, {extracted_text()}"

    # load step, rising and falling edges side by side
    plt, figure, ((rise, fall),) = new_figure(1, 2, sharey=True)
    for folder, corner, colour in zip(step, CURVE_CORNERS, COLOURS):
        time, (vout,) = waves(folder / "step_wave.txt", 1)
        for axis, edge in ((rise, 3e-6), (fall, 8e-6)):
            keep = (time >= edge - 0.2e-6) & (time <= edge + 1.5e-6)
            axis.plot((time[keep] - edge) * 1e6, vout[keep], color=colour, linewidth=1.0, label=corner)
    rise.set_title("50 uA to 10 mA in 100 ns", fontsize=9)
    fall.set_title("10 mA to 50 uA in 100 ns", fontsize=9)
    rise.set_ylabel("VOUT (V)", fontsize=9)
    for axis in (rise, fall):
        axis.set_xlabel("time from the edge (us)", fontsize=9)
    rise.legend(fontsize=8, loc="lower right")
    finish(plt, figure, "load_step", footer + "; 1.6 V input, high range, 200 pF")

    # loop gain and phase, four loads
    plt, figure, ((magnitude,), (phase,)) = new_figure(2, sharex=True)
    for number, colour in zip(LOADS, COLOURS):
        frequency, (v_return, v_forward) = loop_pm.read_columns(loop / f"loop_v_{number}.txt", 2)
        frequency_i, (i_source,) = loop_pm.read_columns(loop / f"loop_i_{number}.txt", 1)
        if frequency.size != frequency_i.size or np.any(frequency != frequency_i):
            raise DatasheetError(f"{loop}: case {number} has two different frequency sweeps")
        gain = loop_pm.loop_gain(v_return, v_forward, i_source)
        margin, crossover = loop_pm.phase_margin(frequency, gain)
        label = f"{LOADS[number]}, PM {margin:.1f} deg at {crossover / 1e6:.2f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linewidth=1.0, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour, linewidth=1.0)
    magnitude.axhline(0, color="#888888", linewidth=0.6)
    phase.axhline(-180, color="#888888", linewidth=0.6)
    magnitude.set_ylabel("gain (dB)", fontsize=9)
    phase.set_ylabel("phase (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    magnitude.set_ylim(-60, 120)
    magnitude.legend(fontsize=6.5, loc="lower left")
    finish(plt, figure, "loop_gain", footer + "; tt")

    # supply rejection
    plt, figure, ((axis,),) = new_figure()
    for folder, corner, colour in zip(psr, ("tt", "ss_cold", "ss_hot", "ff_hot"), COLOURS):
        frequency, (vin, vout) = loop_pm.read_columns(folder / "psr_ac.txt", 2)
        axis.semilogx(frequency, 20 * np.log10(np.abs(vin) / np.abs(vout)), color=colour, linewidth=1.0,
                      label=corner)
    axis.axvline(10e3, color="#888888", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("supply rejection (dB)", fontsize=9)
    axis.legend(fontsize=8)
    finish(plt, figure, "psr", footer + "; 1.6 V input, 10 mA, high range")

    # start-up
    plt, figure, ((axis,),) = new_figure()
    for folder, ramp, colour in zip(start, ("1 us", "100 us"), COLOURS):
        time, (vout, vin) = waves(folder / "start_wave.txt", 2)
        axis.plot(time * 1e6, vin, color=colour, linewidth=0.8, linestyle="--", label=f"VIN, {ramp} ramp")
        axis.plot(time * 1e6, vout, color=colour, linewidth=1.0, label=f"VOUT, {ramp} ramp")
    axis.set_xlim(0, 160)
    axis.set_xlabel("time (us)", fontsize=9)
    axis.set_ylabel("voltage (V)", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    finish(plt, figure, "startup", footer + "; tt, low range, 5 uA")

    # range switch, both edges
    plt, figure, axes = new_figure(2, 2, sharex="col", gridspec_kw={"height_ratios": (3, 1)})
    time, (vout, range_pin) = waves(dc / "dc_wave.txt", 2)
    edges = time[1:][np.diff((range_pin > range_pin.max() / 2).astype(int)) != 0]
    if edges.size != 2:
        raise DatasheetError(f"{dc}: expected two RANGE edges, found {edges.size}")
    for column, (edge, title) in enumerate(zip(edges, ("RANGE rising", "RANGE falling"))):
        keep = (time >= edge - 2e-6) & (time <= edge + 26e-6)
        axes[0][column].plot((time[keep] - edge) * 1e6, vout[keep], color=COLOURS[0], linewidth=1.0)
        axes[1][column].plot((time[keep] - edge) * 1e6, range_pin[keep], color=COLOURS[1], linewidth=1.0)
        axes[0][column].set_title(title, fontsize=9)
        axes[1][column].set_xlabel("time from the edge (us)", fontsize=9)
        for axis in (axes[0][column], axes[1][column]):
            axis.axvline(20, color="#888888", linewidth=0.6)
    axes[0][0].set_ylabel("VOUT (V)", fontsize=9)
    axes[1][0].set_ylabel("RANGE (V)", fontsize=9)
    finish(plt, figure, "range_switch", footer + "; tt, 1 mA until t_RANGE")

    return commit, date


def extracted_text():
    """Drawn blocks of the configuration that the curves simulate."""
    config = load_config(README_CONFIG)
    blocks = [BLOCKS.get(name, name) for name in config.drawn]
    return f"{joined(blocks)} extracted" if blocks else "all blocks from their netlists"


def curve_section(commit, date):
    run = f"``make datasheet`` at commit {commit}, {date}"
    source = f"transistor simulation, {extracted_text()}"
    parts = [
        ("load_step", f"The load step below is the ``step`` bench at tt, ss_cold and ff_hot with a 1.6 V "
                      f"input, from {source} ({run})."),
        ("loop_gain", f"The loop gain and phase below are the ``loop`` bench at tt at its four loads, from "
                      f"{source} ({run}). The two injections are combined by Tian's method."),
        ("psr", f"The supply rejection below is the ``psr`` bench at the four corners with a 1.6 V input "
                f"and a 10 mA load, from {source} ({run})."),
        ("startup", f"The start-up below is the ``start`` bench at tt with input ramps of 1 us and 100 us, "
                    f"from {source} ({run})."),
        ("range_switch", f"The range switch below is the ``dc`` bench at tt, from {source} ({run}). The "
                         "load moves from 1 mA exactly t_RANGE after each RANGE edge."),
    ]
    lines = []
    for name, sentence in parts:
        lines += [sentence, "", f".. image:: curve_{name}.png", f"   :alt: {name.replace('_', ' ')}", ""]
    return "\n".join(lines)


def layout_table(root=ROOT):
    import klayout.db as db

    lines = ["The drawn cells have these sizes, read from the bounding box of their GDS by "
             "``doc/datasheet.py``.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Width", "     - Height", "     - Area"]
    for cell in ("chevlo_ea", "chevlo_comp"):
        path = root / "build" / "layout" / f"{cell}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing, run make layout first")
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        lines += [f"   * - ``{cell}``", f"     - {box.width():.1f} um", f"     - {box.height():.1f} um",
                  f"     - {box.width() * box.height() / 1e6:.4f} mm2"]
    return "\n".join(lines)


def figures(runs):
    if not DATASHEET.is_file():
        raise DatasheetError(f"{DATASHEET}: missing")
    text = DATASHEET.read_text()
    commit, date = curves(runs)
    text = replace_block(text, rst_markers("curves"), curve_section(commit, date), DATASHEET)
    text = replace_block(text, rst_markers("layout"), layout_table(), DATASHEET)
    write_all([(DATASHEET, text)])


# --- Command line ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="generate the datasheet curves and tables")
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("figures", help="curves and layout table from the make datasheet runs")
    plots.add_argument("--runs", default=str(ROOT / "build" / "datasheet"))
    reports = commands.add_parser("tables", help="characteristics tables from the sign-off reports")
    reports.add_argument("--reports", default=str(ROOT / "build" / "signoff"))
    reports.add_argument("--commit", default="HEAD", help="commit of the run's circuits")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "figures":
            figures(arguments.runs)
        else:
            tables(arguments.reports, arguments.commit)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
