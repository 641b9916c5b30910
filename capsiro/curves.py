"""Curves bench of the I channel: conversion gain over the IF, the band and the LO drive, and the gain pin's low-gain figures."""

import argparse
import csv
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from capsiro import chain, chainbench, cputime, gain, sparam
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks
from capsiro.rawfile import RawFileError, find_plot, read_raw, vector

RF_DBM = -45.0
SETTLE = chainbench.SETTLE
RECORD_UNIT = 200e-9           # holds whole periods of every LO and IF below, in steps of 5 MHz
LEAST_IF_PERIODS = 2
STEP = 10e-12
WORKERS = 3

LO_MHZ = LO_FREQUENCY / 1e6
IF_POINTS_MHZ = (2, 5, 10, 20, 50, 100, 200)
BAND_POINTS_MHZ = (2110, 2125, 2140, 2155, 2170)
BAND_IF_MHZ = 10
LO_DRIVES_DBM = (-10, -7, -4, -1, 0, 2, 5)
SPOT_IF_MHZ = 10
S11_SWEEP = "lin 121 2.11e9 2.17e9"

SAVES = ("v(ifp)", "v(ifn)", "v(xdut.rfp)", "v(xdut.rfn)", "v(xdut.lop)", "v(xdut.lon)")
COLUMNS = ("sweep", "rf_mhz", "lo_mhz", "if_mhz", "lo_dbm", "gain_pin", "figure", "value", "unit",
           "status", "reason")
POINTS_CSV = "curves.csv"
S11_CSV = "s11_gain_pin.csv"


@dataclass(frozen=True)
class Condition:
    rf_mhz: float
    lo_mhz: float
    lo_dbm: float
    gain_pin: str                  # high (pin at vdd) or low (pin at 0 V)

    @property
    def if_mhz(self):
        return self.rf_mhz - self.lo_mhz

    @property
    def name(self):
        drive = f"{'m' if self.lo_dbm < 0 else 'p'}{abs(self.lo_dbm):g}"
        return f"gain_rf{self.rf_mhz:g}_lo{self.lo_mhz:g}_{drive}dbm_{self.gain_pin}"

    @property
    def record(self):
        """Whole multiples of RECORD_UNIT that hold at least LEAST_IF_PERIODS of the IF."""
        units = math.ceil(LEAST_IF_PERIODS / (self.if_mhz * 1e6 * RECORD_UNIT) - 1e-9)
        return max(units, 1) * RECORD_UNIT


@dataclass
class Result:
    value: float = float("nan")
    reason: str = ""

    @property
    def ok(self):
        return not self.reason


def sweeps():
    """Each curve as (sweep, label of its printed figure, condition)."""
    points = []
    for if_mhz in IF_POINTS_MHZ:
        points.append(("if", f"gain_if_{if_mhz}mhz_db", Condition(LO_MHZ + if_mhz, LO_MHZ, 0, "high")))
    for rf_mhz in BAND_POINTS_MHZ:
        points.append(("band", f"gain_rf_{rf_mhz}mhz_db", Condition(rf_mhz, rf_mhz - BAND_IF_MHZ, 0, "high")))
    for pin in ("high", "low"):
        for drive in LO_DRIVES_DBM:
            label = f"gain_lo_{'m' if drive < 0 else 'p'}{abs(drive)}dbm_{pin}_db"
            points.append(("lo_drive", label, Condition(LO_MHZ + SPOT_IF_MHZ, LO_MHZ, drive, pin)))
    for pin in ("high", "low"):
        points.append(("gain_pin", f"gain_{pin}_db", Condition(LO_MHZ + SPOT_IF_MHZ, LO_MHZ, 0, pin)))
    return points


# RUNS

def lo_source(drive_dbm, frequency_mhz):
    # bench DC block, as in the chain bench
    emf = 2 * gain.available_amplitude(drive_dbm)
    return f"vlo losrc 0 dc 0 sin(0 {emf:.6g} {frequency_mhz * 1e6:.10g})\nrlo losrc lob 50\nclo lob lo 10p"


def pin_line(gain_pin):
    return "alter vgain dc = 0\n" if gain_pin == "low" else ""


def conversion_gain(decks, condition):
    emf = 2 * gain.available_amplitude(RF_DBM)
    rf = f"vrf rfsrc 0 dc 0 sin(0 {emf:.6g} {condition.rf_mhz * 1e6:.10g})"
    stop = SETTLE + condition.record
    control = (f"{pin_line(condition.gain_pin)}save {' '.join(SAVES)}\n"
               f"tran {STEP:.6g} {stop:.12g} {SETTLE - 1e-9:.12g} {STEP:.6g}\n"
               f"write {condition.name}.raw")
    decks.run(condition.name, decks.fixture(lo_source(condition.lo_dbm, condition.lo_mhz), rf=rf), control)
    gain_db, phase = chain.measure(decks.work / f"{condition.name}.raw", RF_DBM, condition.rf_mhz,
                                   condition.lo_mhz, SETTLE * 1e9, stop * 1e9)
    # A swapped output records no gain, so that it cannot stand on a curve.
    if gain.polarity_swapped(phase):
        raise BenchError(f"IF output is {phase:.1f} degrees from the commutated gate signal")
    return gain_db


def input_match(decks):
    """S11 in band with the gain pin high, then low, from one deck."""
    steps = []
    for pin in ("high", "low"):
        steps += [pin_line(pin).strip(), f"ac {S11_SWEEP}", "let s11 = 2*v(rf) - 1", f"write s11_{pin}.raw s11"]
    rf = "vrf rfsrc 0 dc 0 ac 1"
    decks.run("s11", decks.fixture(lo_source(0, LO_MHZ), rf=rf), "\n".join(line for line in steps if line))
    traces = {}
    for pin in ("high", "low"):
        plot = find_plot(read_raw(decks.work / f"s11_{pin}.raw"), "ac")
        frequency = np.real(vector(plot, plot.scale))
        traces[pin] = (frequency, np.asarray(vector(plot, "s11"), dtype=complex))
    if not np.array_equal(traces["high"][0], traces["low"][0]):
        raise BenchError("the two S11 sweeps hold different frequencies")
    return traces


def guarded(task, *arguments):
    try:
        return task(*arguments), ""
    except (BenchError, RawFileError, gain.MeasurementError, sparam.SparamError, OSError) as error:
        return None, str(error)


# TABLES

def point_rows(points, results):
    rows = []
    for sweep, _, condition in points:
        result = results[condition]
        rows.append({"sweep": sweep, "rf_mhz": f"{condition.rf_mhz:g}", "lo_mhz": f"{condition.lo_mhz:g}",
                     "if_mhz": f"{condition.if_mhz:g}", "lo_dbm": f"{condition.lo_dbm:g}",
                     "gain_pin": condition.gain_pin, "figure": "conversion_gain",
                     "value": f"{result.value:.4f}" if result.ok else "", "unit": "dB",
                     "status": "ok" if result.ok else "failed", "reason": result.reason})
    return rows


def match_rows(traces, reason):
    rows = []
    for pin in ("high", "low"):
        value = sparam.worst_s11_db(*traces[pin][:2]) if traces else float("nan")
        rows.append({"sweep": "gain_pin", "rf_mhz": "2110 to 2170", "lo_mhz": f"{LO_MHZ:g}", "if_mhz": "",
                     "lo_dbm": "0", "gain_pin": pin, "figure": "s11_worst",
                     "value": f"{value:.4f}" if traces else "", "unit": "dB",
                     "status": "ok" if traces else "failed", "reason": reason})
    return rows


def write_rows(path, rows, columns):
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=columns)
        table.writeheader()
        table.writerows(rows)


def write_traces(path, traces):
    frequency = traces["high"][0]
    lines = ["frequency_hz,s11_high_db,s11_low_db"]
    for index, hertz in enumerate(frequency):
        levels = [20 * np.log10(abs(traces[pin][1][index])) for pin in ("high", "low")]
        lines.append(f"{hertz:.6g},{levels[0]:.4f},{levels[1]:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def bench():
    decks = ChainDecks.from_environment("curves bench")
    points = sweeps()
    conditions = list(dict.fromkeys(condition for _, _, condition in points))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        match = pool.submit(guarded, input_match, decks)
        outcomes = list(pool.map(lambda condition: guarded(conversion_gain, decks, condition), conditions))
        traces, match_reason = match.result()

    results = {}
    for condition, (value, reason) in zip(conditions, outcomes):
        results[condition] = Result(value, reason)
    rows = point_rows(points, results) + match_rows(traces, match_reason)
    write_rows(decks.work / POINTS_CSV, rows, COLUMNS)
    if traces:
        write_traces(decks.work / S11_CSV, traces)

    # FIGURES
    for _, label, condition in points:
        if results[condition].ok:
            print(f"{label} = {results[condition].value:.4f}")
    for row in rows[len(points):]:
        if row["status"] == "ok":
            print(f"s11_{row['gain_pin']}_db = {row['value']}")
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"curves bench: {row['sweep']} {row['figure']} at RF {row['rf_mhz']} MHz, LO {row['lo_dbm']} dBm, "
              f"gain pin {row['gain_pin']} failed: {row['reason']}", file=sys.stderr)
    return 1 if failed else 0


# RECORD

# bench: (file it writes, name it is recorded under)
BENCH_FILES = {"curves": ((POINTS_CSV, POINTS_CSV), (S11_CSV, S11_CSV)),
               "noise_density": (("noise_density.csv", "noise_density.csv"), ("noise_figures.csv", "noise_high.csv")),
               "noise_low": (("noise_figures.csv", "noise_low.csv"),),
               "sparam": (("s11.csv", "s11.csv"),)}
RECORD_COLUMNS = ("file", "bench", "corner", "commit", "netlist")


def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def netlist_of(run):
    """Netlist words of a signoff sim folder, from the cell netlists that it simulated."""
    files = [path.name for path in (run / "netlists").glob("*.spice")]
    if not files:
        raise BenchError(f"{run / 'netlists'} holds no cell netlist")
    extracted = sorted(name.removesuffix(".spice") for name in files if not name.endswith(".schematic.spice"))
    if extracted and len(extracted) < len(files):
        return f"extracted {', '.join(extracted)}, schematic rest"
    return "extracted layout" if extracted else "schematic"


def record(runs, out, note, corner):
    out.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short=12", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    rows, missing = [], []
    for bench_name, files in BENCH_FILES.items():
        folder = runs[bench_name] / "spec" / bench_name / corner
        for written, name in files:
            source = folder / written
            if not source.is_file():
                # An older copy would pass for this run's, so it goes.
                (out / name).unlink(missing_ok=True)
                missing.append(str(source))
                continue
            shutil.copyfile(source, out / name)
            rows.append({"file": name, "bench": bench_name, "corner": corner, "commit": commit,
                         "netlist": netlist_of(runs[bench_name])})
    write_rows(out / "record.csv", rows, RECORD_COLUMNS)

    failed = []
    if (out / POINTS_CSV).is_file():
        with open(out / POINTS_CSV, newline="") as stream:
            failed = [row for row in csv.DictReader(stream) if row.get("status") != "ok"]
    lines = ["# Recorded curves", "",
             f"The curves of `doc/datasheet.md` were simulated at {corner} on commit {commit}, with `make curves`. "
             "The netlist column names the blocks that were extracted from their layout (capacitance only), and "
             "the others were simulated from their schematics.", "",
             "| File | Bench | Netlist |", "|---|---|---|"]
    lines += [f"| `{row['file']}` | {row['bench']} | {row['netlist']} |" for row in rows]
    lines += ["", "The curves bench runs each point as one transient of the whole chain, RF at -45 dBm, and reads "
              f"the conversion gain after {SETTLE * 1e9:g} ns of settling over at least two IF periods."]
    if failed:
        lines += ["", "Points that failed:", ""]
        lines += [f"- {row['sweep']}, RF {row['rf_mhz']} MHz, LO {row['lo_dbm']} dBm, gain pin {row['gain_pin']}: "
                  f"{row['reason']}" for row in failed]
    if missing:
        lines += ["", "Not written by their benches:", ""] + [f"- `{path}`" for path in missing]
    note.write_text("\n".join(lines) + "\n")
    for path in missing:
        print(f"curves record: {path} is missing", file=sys.stderr)
    return 1 if missing else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return bench()
    parser = argparse.ArgumentParser(prog="python -m capsiro.curves")
    commands = parser.add_subparsers(dest="command", required=True)
    copy = commands.add_parser("record", help="copy the benches' CSVs of one corner and write the note")
    copy.add_argument("--curves", type=Path, required=True, help="signoff sim folder of the curves bench")
    copy.add_argument("--noise", type=Path, required=True)
    copy.add_argument("--noise-low", type=Path, required=True, help="signoff sim folder of the low-gain noise bench")
    copy.add_argument("--sparam", type=Path, required=True)
    copy.add_argument("--corner", default="tt_027C_1v80")
    copy.add_argument("--out", type=Path, default=Path("runs/curves"))
    copy.add_argument("--note", type=Path, default=Path("runs/curves.md"))
    arguments = parser.parse_args(argv)
    runs = {"curves": arguments.curves, "noise_density": arguments.noise, "noise_low": arguments.noise_low,
            "sparam": arguments.sparam}
    try:
        return record(runs, arguments.out, arguments.note, arguments.corner)
    except (BenchError, OSError) as error:
        print(f"curves record: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(cputime.run(main))
