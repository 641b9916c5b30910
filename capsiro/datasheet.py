"""Datasheet of the I channel from one signoff run and the recorded curves."""

import argparse
import csv
import json
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from capsiro.corners import CornerError, worst_corner

BAND_MHZ = (2110, 2170)
S11_LIMIT_DB = -10
FIGURE_SIZE = (4.8, 3.2)       # inches at 100 dpi
FIGURE_DPI = 100
LARGEST_PNG = 60_000
LEAST_GAIN_SPAN_DB = 2         # so that a flat curve does not read as a slope
STEMS = 200                    # a two-tone file with more points is a whole spectrum, drawn as a line
SPECTRUM_RANGE_DB = 140

VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
CURVES_COLUMNS = ("sweep", "rf_mhz", "lo_mhz", "if_mhz", "lo_dbm", "gain_pin", "figure", "value", "unit",
                  "status", "reason")
RECORD_COLUMNS = ("file", "bench", "corner", "commit", "netlist")
NOISE_COLUMNS = ("frequency_hz", "density_v2_per_hz", "floor_v2_per_hz", "mark")
S11_COLUMNS = ("frequency_hz", "s11_db")
S11_PIN_COLUMNS = ("frequency_hz", "s11_high_db", "s11_low_db")
TWOTONE_COLUMNS = ("frequency_hz", "level_dbv")
NOISE_FIGURE_COLUMNS = ("gain_pin", "figure", "value")


class DatasheetError(RuntimeError):
    pass


# INPUTS

def read_table(path, columns):
    """Rows of a CSV as dicts; a missing file, column or cell fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    for number, row in enumerate(rows, start=2):
        if any(row[name] is None for name in columns):
            raise DatasheetError(f"{path} line {number} is short")
    return rows


def numbers(rows, column, path):
    try:
        return np.array([float(row[column]) for row in rows])
    except ValueError as error:
        raise DatasheetError(f"{path}: {column} holds {error}") from None


def read_config(path, seen=()):
    """[[spec]] rows of a configuration, its includes first."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    if path.resolve() in seen:
        raise DatasheetError(f"{path} includes itself")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += read_config(name, (*seen, path.resolve()))
    return rows + config.get("spec", [])


@dataclass
class Run:
    folder: Path
    name: str
    version: str
    verdict: str
    drawn: list
    pending: set
    values: dict = field(default_factory=dict)      # row name: [(where, value, netlist)]


def read_run(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    for key in ("name", "version", "verdict", "inputs"):
        if key not in report:
            raise DatasheetError(f"{report_path} has no {key}")
    # A cell's layout among the inputs means that cell was extracted.
    drawn = sorted(Path(name).stem for name in report["inputs"] if name.endswith(".gds"))
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    pending = {item["name"] for item in items if item.get("pending")}
    run = Run(folder, report["name"], report["version"], report["verdict"], drawn, pending)
    path = folder / "spec" / "values.csv"
    for row in read_table(path, VALUES_COLUMNS):
        try:
            value = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {row['row']} at {row['where']} has value {row['value']!r}") from None
        run.values.setdefault(row["row"], []).append((row["where"], value, row["netlist"]))
    return run


# ROWS

@dataclass
class Line:
    name: str
    about: str
    limit: str
    unit: str
    worst: str
    where: str
    source: str
    status: str


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return " and ".join(parts)


def worst_of(spec, values):
    """Where and value closest to the row's limits, or past them furthest."""
    margins = {}
    for where, value, _ in values:
        sides = []
        if "min" in spec:
            sides.append(value - spec["min"])
        if "max" in spec:
            sides.append(spec["max"] - value)
        margins[where] = min(sides)
    try:
        where, margin = worst_corner(margins, "min")
    except CornerError as error:
        raise DatasheetError(f"row {spec['name']}: {error}") from None
    value = next(value for place, value, _ in values if place == where)
    return where, value, margin


def source_of(spec, netlists, drawn):
    """Model, schematic or extracted layout, and whether the row is an estimate.

    The about text's last parenthesis says what a row judges, as in "(model and transistors)".
    """
    about = spec.get("about", "").rstrip()
    judged = about[about.rfind("(") + 1:-1].lower() if about.endswith(")") else ""
    model_bench = spec.get("figure", "").split(".")[0].startswith("model")
    words = ["model"] if model_bench or "model" in judged else []
    if not model_bench or "transistors" in judged:
        for netlist in sorted(netlists):
            if netlist == "schematic" and drawn:
                words.append(f"extracted {', '.join(drawn)}, schematic rest")
            elif netlist == "schematic":
                words.append("schematic")
            elif netlist in ("layout", "configured"):
                words.append("extracted layout")
            else:
                raise DatasheetError(f"row {spec['name']} has netlist {netlist!r}")
    if judged == "estimate":
        words.append("estimate")
    return ", ".join(words)


def row_lines(specs, run):
    known = {spec["name"] for spec in specs}
    strays = sorted(set(run.values) - known)
    if strays:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(strays)}")
    lines = []
    for spec in specs:
        values = run.values.get(spec["name"], [])
        unit, about, limit = spec.get("unit", ""), spec.get("about", spec["name"]), limit_text(spec)
        if not values:
            status = "not measured, stretch" if spec.get("stretch") else "not measured"
            lines.append(Line(spec["name"], about, limit, unit, "not measured", "", source_of(spec, [], []), status))
            continue
        where, value, margin = worst_of(spec, values)
        status = "met" if margin >= 0 else "missed, pending" if spec["name"] in run.pending else "missed"
        source = source_of(spec, {netlist for _, _, netlist in values}, run.drawn)
        lines.append(Line(spec["name"], about, limit, unit, f"{value:.4g}", where, source,
                          status + ", stretch" * bool(spec.get("stretch"))))
    return lines


# CURVES

@dataclass
class Curves:
    folder: Path
    points: list
    record: dict                   # file: row of record.csv
    noise: list
    s11: list
    s11_pin: list
    noise_figures: list            # estimates with the gain pin high and low


def read_curves(folder):
    folder = Path(folder)
    record = {row["file"]: row for row in read_table(folder / "record.csv", RECORD_COLUMNS)}
    files = {"curves.csv": CURVES_COLUMNS, "noise_density.csv": NOISE_COLUMNS, "s11.csv": S11_COLUMNS,
             "s11_gain_pin.csv": S11_PIN_COLUMNS, "noise_high.csv": NOISE_FIGURE_COLUMNS,
             "noise_low.csv": NOISE_FIGURE_COLUMNS}
    tables = {}
    for name, columns in files.items():
        if name not in record:
            raise DatasheetError(f"{folder / 'record.csv'} does not name {name}")
        tables[name] = read_table(folder / name, columns)
    return Curves(folder, tables["curves.csv"], record, tables["noise_density.csv"], tables["s11.csv"],
                  tables["s11_gain_pin.csv"], tables["noise_high.csv"] + tables["noise_low.csv"])


def tag(entry, folder):
    """What a recorded curve simulated, and the run it came from, as two lines."""
    return [f"{entry['netlist']}, {entry['corner']}", f"{Path(folder).as_posix()}, commit {entry['commit']}"]


def caption(lines):
    return ", ".join(lines)


def sweep(points, name):
    rows = [row for row in points if row["sweep"] == name and row["figure"] == "conversion_gain"]
    if not rows:
        raise DatasheetError(f"curves.csv holds no {name} sweep")
    return rows


def failures(rows):
    return [f"RF {row['rf_mhz']} MHz, LO {row['lo_mhz']} MHz at {row['lo_dbm']} dBm: {row['reason']}"
            for row in rows if row["status"] != "ok"]


def good(rows, column):
    kept = [row for row in rows if row["status"] == "ok"]
    if not kept:
        raise DatasheetError(f"every point of the {rows[0]['sweep']} sweep failed, first: {rows[0]['reason']}")
    return numbers(kept, column, "curves.csv"), numbers(kept, "value", "curves.csv")


# PLOTS

def figure(title, source):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    drawing, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    drawing.subplots_adjust(left=0.13, right=0.97, bottom=0.14, top=0.81)
    drawing.text(0.015, 0.975, title, fontsize=8, va="top")
    drawing.text(0.015, 0.915, "\n".join(source), fontsize=6.5, va="top", color="0.3", linespacing=1.3)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.6)
    return drawing, axes


def save(drawing, path):
    from matplotlib import pyplot

    drawing.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    pyplot.close(drawing)
    if path.stat().st_size > LARGEST_PNG:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {LARGEST_PNG}")


def labels(axes, x, y):
    axes.set_xlabel(x, fontsize=7.5)
    axes.set_ylabel(y, fontsize=7.5)


def plot_gain(rows, column, x_label, title, source, path, log=False):
    x, gain = good(rows, column)
    drawing, axes = figure(title, source)
    axes.plot(x, gain, "o-", markersize=3, linewidth=1)
    middle, span = (gain.max() + gain.min()) / 2, max(gain.max() - gain.min() + 0.5, LEAST_GAIN_SPAN_DB)
    axes.set_ylim(middle - span / 2, middle + span / 2)
    if log:
        axes.set_xscale("log")
    labels(axes, x_label, "conversion gain (dB)")
    save(drawing, path)


def plot_gain_pins(rows, column, x_label, title, source, path):
    """One curve for each level of the gain pin, on one axis."""
    drawing, axes = figure(title, source)
    every = []
    for pin, name in (("high", "gain pin at VDD"), ("low", "gain pin at 0 V")):
        chosen = [row for row in rows if row["gain_pin"] == pin]
        if not chosen:
            raise DatasheetError(f"the {rows[0]['sweep']} sweep holds no point with the gain pin {pin}")
        x, gain = good(chosen, column)
        axes.plot(x, gain, "o-", markersize=3, linewidth=1, label=name)
        every.append(gain)
    every = np.concatenate(every)
    middle, span = (every.max() + every.min()) / 2, max(every.max() - every.min() + 2, LEAST_GAIN_SPAN_DB)
    axes.set_ylim(middle - span / 2, middle + span / 2)
    axes.legend(fontsize=7)
    labels(axes, x_label, "conversion gain (dB)")
    save(drawing, path)


def plot_noise(rows, source, path):
    frequency = numbers(rows, "frequency_hz", "noise_density.csv")
    density = np.sqrt(numbers(rows, "density_v2_per_hz", "noise_density.csv")) * 1e9
    floor = np.sqrt(numbers(rows, "floor_v2_per_hz", "noise_density.csv")) * 1e9
    marks = {row["mark"]: index for index, row in enumerate(rows) if row["mark"]}
    for mark in ("rise_low", "rise_high"):
        if mark not in marks:
            raise DatasheetError(f"noise_density.csv marks no {mark} point")
    low, high = marks["rise_low"], marks["rise_high"]
    rise = 20 * np.log10(density[low] / density[high])

    drawing, axes = figure("Output noise density, estimate", source)
    axes.semilogx(frequency, density, linewidth=1, label="output")
    axes.semilogx(frequency, floor, "--", linewidth=0.8, label="white floor")
    axes.plot(frequency[[low, high]], density[[low, high]], "o", markersize=4, color="C3",
              label=f"flicker rise {rise:.2f} dB")
    axes.set_xlim(1e4, 1e7)
    axes.set_ylim(0, None)
    axes.legend(fontsize=7)
    labels(axes, "frequency (Hz)", "nV/\u221aHz, differential")
    save(drawing, path)
    return rise, frequency[low], frequency[high]


def plot_s11(rows, pin_rows, source, path):
    frequency = numbers(rows, "frequency_hz", "s11.csv") / 1e6
    s11 = numbers(rows, "s11_db", "s11.csv")
    drawing, axes = figure("S11 at the RF pin", source)
    axes.axvspan(*BAND_MHZ, color="0.85", label="band I")
    axes.axhline(S11_LIMIT_DB, color="C3", linewidth=0.8, linestyle=":", label=f"{S11_LIMIT_DB} dB")
    axes.plot(frequency, s11, linewidth=1, label="gain pin at VDD")
    pin_frequency = numbers(pin_rows, "frequency_hz", "s11_gain_pin.csv") / 1e6
    axes.plot(pin_frequency, numbers(pin_rows, "s11_low_db", "s11_gain_pin.csv"), linewidth=1.5,
              label="gain pin at 0 V")
    axes.set_xlim(1500, 3000)
    axes.legend(fontsize=7)
    labels(axes, "frequency (MHz)", "S11 (dB)")
    save(drawing, path)


def plot_twotone(rows, source, path):
    frequency = numbers(rows, "frequency_hz", "twotone.csv") / 1e6
    level = numbers(rows, "level_dbv", "twotone.csv")
    bottom = max(level.min() - 10, level.max() - SPECTRUM_RANGE_DB)
    drawing, axes = figure("Two-tone output spectrum, model", source)
    if len(level) > STEMS:
        axes.plot(frequency, level, linewidth=0.8)
    else:
        axes.vlines(frequency, bottom, level, linewidth=1)
        axes.plot(frequency, level, "o", markersize=2.5)
    axes.set_ylim(bottom, level.max() + 10)
    labels(axes, "IF frequency (MHz)", "level (dBV)")
    save(drawing, path)


# DOCUMENT

def relative(path, start):
    return Path(os.path.relpath(path, start)).as_posix()


def low_gain_table(points, noise_figures=()):
    rows = [row for row in points if row["sweep"] == "gain_pin"]
    cells = {}
    for row in rows:
        cells[(row["figure"], row["gain_pin"])] = f"{float(row['value']):.2f}" if row["status"] == "ok" else "failed"
    for row in noise_figures:
        key = (row["figure"], row["gain_pin"])
        if key in cells:
            raise DatasheetError(f"the noise figures hold {row['figure']} with the gain pin {row['gain_pin']} twice")
        cells[key] = f"{float(row['value']):.2f}"
    lines = ["| Figure | Gain pin at VDD | Gain pin at 0 V | Unit |", "|---|---|---|---|"]
    named = [("conversion_gain", "conversion gain at a 10 MHz IF"),
             ("s11_worst", "worst S11 from 2110 to 2170 MHz")]
    if noise_figures:
        named += [("nf_dsb_db", "DSB noise figure, estimate"),
                  ("flicker_rise_db", "noise at 100 kHz over noise at 2 MHz, estimate")]
    for figure_name, words in named:
        high, low = (cells.get((figure_name, pin)) for pin in ("high", "low"))
        if high is None or low is None:
            source = "noise_high.csv and noise_low.csv hold" if figure_name in ("nf_dsb_db", "flicker_rise_db") \
                else "curves.csv has"
            raise DatasheetError(f"{source} no {figure_name} at both gain pin levels")
        lines.append(f"| {words} | {high} | {low} | dB |")
    reasons = [f"{row['figure']} with the gain pin {row['gain_pin']}: {row['reason']}"
               for row in rows if row["status"] != "ok"]
    return lines, reasons


def failed_lines(entries):
    if not entries:
        return []
    return ["", "Points that failed, and left out of the plot:", ""] + [f"- {entry}" for entry in entries]


def build(arguments):
    specs = read_config(arguments.config)
    run = read_run(arguments.run)
    curves = read_curves(arguments.curves)
    if not Path(arguments.twotone).is_file():
        raise DatasheetError(f"{arguments.twotone} is missing; the model's records write it, so the datasheet "
                             "cannot be written before the model's two-tone run")
    twotone = read_table(arguments.twotone, TWOTONE_COLUMNS)
    if not Path(arguments.core).is_file():
        raise DatasheetError(f"{arguments.core} is missing; make layout draws it")

    out = Path(arguments.out)
    pictures = Path(arguments.figures)
    pictures.mkdir(parents=True, exist_ok=True)
    here = out.parent
    lines = row_lines(specs, run)

    gain_source = tag(curves.record["curves.csv"], curves.folder)
    sweeps = {name: sweep(curves.points, name) for name in ("if", "band", "lo_drive")}
    plot_gain(sweeps["if"], "if_mhz", "IF (MHz)", "Conversion gain over the IF, LO 2140 MHz", gain_source,
              pictures / "gain_if.png", log=True)
    plot_gain(sweeps["band"], "rf_mhz", "RF (MHz)", "Conversion gain over the band, IF 10 MHz", gain_source,
              pictures / "gain_band.png")
    plot_gain_pins(sweeps["lo_drive"], "lo_dbm", "LO drive (dBm available)",
                   "Conversion gain over LO drive in both gain states, IF 10 MHz", gain_source, pictures / "gain_lo.png")
    noise_source = tag(curves.record["noise_density.csv"], curves.folder)
    noise_source[0] += ", estimate"
    rise, rise_low, rise_high = plot_noise(curves.noise, noise_source, pictures / "noise.png")
    s11_source = tag(curves.record["s11.csv"], curves.folder)
    pin_source = tag(curves.record["s11_gain_pin.csv"], curves.folder)
    s11_sources = (caption(s11_source) if pin_source == s11_source
                   else f"{caption(s11_source)} (gain pin at VDD), {caption(pin_source)} (gain pin at 0 V)")
    plot_s11(curves.s11, curves.s11_pin, s11_source, pictures / "s11.png")
    twotone_source = ["model", Path(arguments.twotone).as_posix()]
    plot_twotone(twotone, twotone_source, pictures / "twotone.png")
    low_gain, low_gain_failures = low_gain_table(curves.points, curves.noise_figures)

    def image(name, words):
        return f"![{words}]({relative(pictures / name, here)})"

    text = [
        "# Capsiro I channel datasheet",
        "",
        "Capsiro is the I channel of a direct-conversion receive front end for UMTS band I (2110 to 2170 MHz) "
        "on SKY130. A cascode LNA, an active balun and a current-injection Gilbert mixer convert the 50 ohm RF "
        "input to a differential zero-IF output, which drives the baseband filter's 1 pF on each pin. The LO "
        "input is DC-coupled to the LO buffer, so the application must AC-couple it. The gain pin at VDD selects "
        "high gain, in which every row below is measured, and at 0 V it steers part of the LNA current away.",
        "",
        "Each figure says where it comes from: the model, the schematic, or the extracted layout. The benches "
        "simulate the mixer core as extracted from its layout (capacitance only) and the other blocks from "
        "their schematics. The noise figures are estimates from .noise over 64 frozen LO phases, because "
        "ngspice has no periodic noise analysis.",
        "",
        "## Pins",
        "",
        "| Pin | Function |",
        "|---|---|",
        "| `rf` | RF input, 50 ohm, through the bondwire and pad |",
        "| `lo` | LO input, 0 dBm available at 2140 MHz, AC-coupled by the application |",
        "| `iref` | 50 uA bias reference into the chip |",
        "| `gain` | high gain at VDD, low gain at 0 V |",
        "| `ifp`, `ifn` | differential IF output into 1 pF each |",
        "| `vdd`, `vss` | 1.8 V supply and ground |",
        "",
        "## Rows of the specification",
        "",
        f"Each figure is the worst over the corners (and mismatch samples, where a row has them) of the signoff "
        f"run `{run.name}` in `{run.folder.as_posix()}` (signoff {run.version}, verdict {run.verdict}). A row "
        "with no figure yet is listed as not measured.",
        "",
        "| Row | Definition | Worst | Unit | Where | Limit | Source | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        about = line.about.replace("|", r"\|")
        text.append(f"| `{line.name}` | {about} | {line.worst} | {line.unit} | {line.where} | {line.limit} | "
                    f"{line.source} | {line.status} |")
    text += [
        "",
        "## Curves",
        "",
        f"The curves were simulated at {curves.record['curves.csv']['corner']} and recorded in "
        f"`{curves.folder.as_posix()}` (`runs/curves.md` says what ran). Each conversion gain point is one "
        "transient of the whole chain with the RF at -45 dBm available and the LO at 0 dBm available, read after "
        "200 ns of settling over at least two IF periods.",
        "",
        "### Conversion gain over the IF",
        "",
        image("gain_if.png", "conversion gain over the IF"),
        "",
        f"Source: {caption(gain_source)}.",
        *failed_lines(failures(sweeps["if"])),
        "",
        "### Conversion gain over the band",
        "",
        "The LO sits 10 MHz under the RF at each point.",
        "",
        image("gain_band.png", "conversion gain over the band"),
        "",
        f"Source: {caption(gain_source)}.",
        *failed_lines(failures(sweeps["band"])),
        "",
        "### Conversion gain over LO drive",
        "",
        "The gain pin at VDD and at 0 V, the LO drive as available power into the 50 ohm pin.",
        "",
        image("gain_lo.png", "conversion gain over LO drive"),
        "",
        f"Source: {caption(gain_source)}.",
        *failed_lines(failures(sweeps["lo_drive"])),
        "",
        "### Output noise density, estimate",
        "",
        "The curve is the estimated differential output density. The dashed line is its white floor, which holds "
        "the front end and the mixer's thermal terms. The flicker rise is read between "
        f"{rise_low / 1e3:g} kHz and {rise_high / 1e6:g} MHz, {rise:.2f} dB on this curve.",
        "",
        image("noise.png", "output noise density"),
        "",
        f"Source: {caption(noise_source)}.",
        "",
        "### S11",
        "",
        "S11 at the RF pin with the gain pin at VDD, from 1.5 to 3 GHz, and in band with the gain pin at 0 V.",
        "",
        image("s11.png", "S11 at the RF pin"),
        "",
        f"Source: {s11_sources}.",
        "",
        "## Low gain",
        "",
        f"The gain pin's two levels at {curves.record['curves.csv']['corner']}, LO 2140 MHz. Source: {caption(gain_source)}; "
        f"noise estimates {caption(tag(curves.record['noise_high.csv'], curves.folder))} (gain pin at VDD) and "
        f"{caption(tag(curves.record['noise_low.csv'], curves.folder))} (gain pin at 0 V).",
        "",
        *low_gain,
        *failed_lines(low_gain_failures),
        "",
        "## Two-tone output of the model",
        "",
        image("twotone.png", "two-tone output spectrum of the model"),
        "",
        f"Source: {caption(twotone_source)}.",
        "",
        "## Drawn mixer core",
        "",
        "The mixer core as drawn by `make layout`, which every bench simulates extracted from this layout.",
        "",
        f"![drawn mixer core]({relative(arguments.core, here)})",
        "",
        "Source: layout, `build/gds/mixer_core.gds`.",
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")


def committed_tree(root, outputs):
    """Refuse a tree with uncommitted changes, apart from the datasheet's own files.

    The datasheet names the run and the records that it reads, and those only describe the committed
    design, so a changed source or record would put figures beside a design that no run made.
    """
    result = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git status failed in {root}: {result.stderr.strip()}")
    owned = [Path(root, path).resolve() for path in outputs]
    changed = []
    for line in result.stdout.splitlines():
        path = Path(root, line[3:].split(" -> ")[-1]).resolve()
        if not any(path == place or path.is_relative_to(place) for place in owned):
            changed.append(line[3:])
    if changed:
        raise DatasheetError(f"the tree has uncommitted changes ({', '.join(changed)}); commit them and rerun "
                             "the signoff run first")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="", help="folder of a signoff run, such as build/signoff/capsiro")
    parser.add_argument("--config", default="signoff/capsiro.toml")
    parser.add_argument("--curves", default="runs/curves")
    parser.add_argument("--twotone", default="runs/model/twotone.csv")
    parser.add_argument("--core", default="doc/mixer_core.png")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--figures", default="doc/datasheet")
    parser.add_argument("--tree", default=".", help="the git work tree whose committed state the datasheet describes")
    arguments = parser.parse_args(argv)
    try:
        committed_tree(arguments.tree, (arguments.out, arguments.figures))
        if not arguments.run:
            raise DatasheetError("no run is named; give RUN=build/signoff/capsiro or another signoff run folder")
        build(arguments)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
