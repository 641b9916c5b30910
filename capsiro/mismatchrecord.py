import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from capsiro import mismatch, netlist, twotone

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

COLUMNS = [  # figure, heading, digits
    ("offset_q12_mv", "q1/q2 offset (mV)", 3),
    ("offset_q34_mv", "q3/q4 offset (mV)", 3),
    ("tc_imbalance_pct", "tc gm imbalance (%)", 3),
    ("tc_degenerated_imbalance_pct", "tc degenerated imbalance (%)", 3),
    ("load_mismatch_pct", "load mismatch (%)", 3),
    ("out_offset_mv", "output offset (mV)", 3),
    ("known_offset_error_pct", "known answer error (%)", 2),
    ("im2_dbc", "IM2 (dBc)", 1),
    ("iip2_dbm", "IIP2 (dBm)", 1),
    ("im2_over_floor_db", "IM2 over floor (dB)", 1),
]
NOISE_FIGURES = ("nf_dsb_db", "flicker_rise_db")
NOISE_COLUMNS = [
    ("nf_dsb_db", "DSB NF estimate (dB)", 2),
    ("flicker_rise_db", "flicker rise estimate (dB)", 2),
]


class RecordError(RuntimeError):
    pass


def read_sample(folder, figures):
    """Figures of one run, and the reason when any is missing."""
    log = folder / "command.log"
    if not log.is_file():
        return {}, "no command.log"
    values, other = {}, []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
        elif line.strip():
            other.append(line.strip())
    missing = [name for name in figures if name not in values or not np.isfinite(values[name])]
    if missing:
        reason = other[-1] if other else f"no value for {', '.join(missing)}"
        return values, reason
    return values, ""


def read_bench(spec, bench, figures):
    """Samples of one bench by seed, each with its corner, figures and failure."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist")
    samples = {}
    for entry in sorted(folder.iterdir()):
        match = SAMPLE.match(entry.name)
        if entry.is_dir() and match:
            values, failure = read_sample(entry, figures)
            samples[int(match.group("seed"))] = (match.group("corner"), values, failure)
    if not samples:
        raise RecordError(f"{folder} holds no sample runs")
    return samples


def merge(benches):
    """One row a seed over every bench, a bench with no run for that seed counted as failed."""
    seeds = sorted(set().union(*(samples for samples, _ in benches.values())))
    rows = []
    for seed in seeds:
        row = {"seed": seed, "corner": "", "values": {}, "failures": {}}
        for bench, (samples, figures) in benches.items():
            corner, values, failure = samples.get(seed, ("", {}, "no run"))
            row["corner"] = row["corner"] or corner
            row["values"].update(values)
            if failure:
                row["failures"][bench] = failure
        rows.append(row)
    return rows


def write_csv(path, rows, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "corner"] + list(figures) + ["failures"])
        for row in rows:
            values = [f"{row['values'][name]:.6g}" if name in row["values"] else "" for name in figures]
            failures = "; ".join(f"{bench}: {reason}" for bench, reason in row["failures"].items())
            writer.writerow([row["seed"], row["corner"]] + values + [failures])


def cell(row, name, digits):
    return f"{row['values'][name]:.{digits}f}" if name in row["values"] else "-"


def statistics(rows, name):
    values = [row["values"][name] for row in rows if name in row["values"]]
    if len(values) < 2:
        return None
    return np.mean(values), np.std(values, ddof=1), min(values), max(values)


def core_source(spec_folder):
    """Whether the runs simulated the mixer core as drawn and extracted or as its schematic."""
    decks = sorted(Path(spec_folder).glob("*/*/netlist.spice"))
    if not decks:
        raise RecordError(f"no netlist.spice under {spec_folder}")
    text = netlist.inlined(decks[0])
    return "extracted from its layout (capacitance only)" if "extracted by Magic" in text else "simulated from its schematic"


def markdown(rows, source="simulated from its schematic", noise=False):
    columns = COLUMNS + (NOISE_COLUMNS if noise else [])
    benches = "`mismatch`, `twotone` and `noise` benches" if noise else "`mismatch` and `twotone` benches"
    corners = sorted({row["corner"] for row in rows if row["corner"]})
    failed = [row for row in rows if row["failures"]]
    lines = [
        "# Mismatch seeds of the I channel",
        "",
        "Each row is one fixed mismatch seed of the whole `capsiro_i` at "
        f"{', '.join(corners) or 'an unknown corner'}, read by the {benches}. "
        "Every deck instantiates the chain as the chain bench does, so each seed is the chain's own die. "
        f"The mixer core is {source}, and the other blocks are simulated from their schematics.",
        "",
        "- The quad pair offsets are the differential gate voltage v(lop) - v(lon) at which the pair's two "
        "drain currents are equal, from a DC sweep of the LO pin with the outputs tied.",
        "- The transconductor imbalance is the ratio of the two sides' summed device gm at the operating "
        "point less one. The degenerated figure includes each side's source resistance.",
        "- The load mismatch is the ratio of the two load resistances from the operating point less one.",
        "- The output offset is v(ifp) - v(ifn) averaged over whole LO periods with the LO running and no RF.",
        "- The known answer adds 5 mV to the threshold of every q1 finger and compares the shift of the "
        "q1/q2 offset with 5 mV. The kit's threshold shift moves a quad device's current about 3% less "
        "than the same step on its gate (one device in .op at tt), which the known answer shows.",
        "- The two tones sit at LO+10 and LO+12 MHz, -45 dBm available each, and the IM2 is read at 2 MHz on "
        "the differential output over 500 ns after 200 ns of settling. IIP2 is referred to the available "
        "power of one tone. The floor is the larger of the fourth-order bins at 4 and 18 MHz.",
    ]
    if noise:
        lines.append("- The noise figures are the noise bench's estimates (frozen LO phases and the offset "
                     "transfer with the LO running), as ngspice has no periodic noise analysis.")
    lines += [
        "",
        "## Seeds",
        "",
        "| Seed | " + " | ".join(heading for _, heading, _ in columns) + " | Status |",
        "|---|" + "---|" * len(columns) + "---|",
    ]
    for row in rows:
        status = "; ".join(f"{bench} failed: {reason}" for bench, reason in row["failures"].items()) or "ok"
        lines.append(f"| {row['seed']} | " + " | ".join(cell(row, name, digits) for name, _, digits in columns)
                     + f" | {status} |")

    lines += ["", "## Spread", "",
              "| Figure | Mean | Sigma | Least | Greatest |", "|---|---|---|---|---|"]
    for name, heading, digits in columns:
        spread = statistics(rows, name)
        if spread:
            lines.append(f"| {heading} | " + " | ".join(f"{value:.{digits}f}" for value in spread) + " |")
    lines.append("")
    if failed:
        lines.append(f"{len(failed)} of {len(rows)} seeds have a failed run, listed in the Status column.")
    else:
        lines.append(f"All {len(rows)} seeds ran every bench.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m capsiro.mismatchrecord")
    parser.add_argument("--mismatch", required=True, help="spec folder of the mismatch bench's sim")
    parser.add_argument("--twotone", required=True, help="spec folder of the twotone bench's sim")
    parser.add_argument("--noise", help="spec folder of the noise bench's sim at the same seeds")
    parser.add_argument("--out", default="runs/mismatch", help="path of the record without its suffix")
    arguments = parser.parse_args(argv)
    try:
        source = core_source(arguments.mismatch)
        benches = {"mismatch": (read_bench(arguments.mismatch, "mismatch", mismatch.FIGURES), mismatch.FIGURES),
                   "twotone": (read_bench(arguments.twotone, "twotone", twotone.FIGURES), twotone.FIGURES)}
        if arguments.noise:
            benches["noise"] = (read_bench(arguments.noise, "noise", NOISE_FIGURES), NOISE_FIGURES)
    except RecordError as error:
        print(f"mismatch record: {error}", file=sys.stderr)
        return 1
    rows = merge(benches)
    out = Path(arguments.out)
    figures = mismatch.FIGURES + twotone.FIGURES + (NOISE_FIGURES if arguments.noise else ())
    write_csv(out.with_suffix(".csv"), rows, figures)
    out.with_suffix(".md").write_text(markdown(rows, source, noise=bool(arguments.noise)))
    print(f"wrote {out.with_suffix('.md')} and {out.with_suffix('.csv')}: {len(rows)} seeds, "
          f"{sum(1 for row in rows if row['failures'])} with a failed run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
