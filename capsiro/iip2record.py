import argparse
import sys
from pathlib import Path

from capsiro import mismatchrecord, modelbench
from capsiro.mismatchrecord import RecordError

BENCH = "model_iip2_long"
FIGURES = modelbench.FIGURES["iip2_long"]
SLOPE_LIMIT = 0.5

COLUMNS = [  # figure, heading, digits
    ("quad_offset_12_mv", "q1/q2 offset (mV)", 3),
    ("quad_offset_34_mv", "q3/q4 offset (mV)", 3),
    ("tc_imbalance_pct", "tc gm imbalance (%)", 3),
    ("load_mismatch_pct", "load mismatch (%)", 3),
    ("model_out_offset_mv", "model output offset (mV)", 3),
    ("im2_m40_dbc", "IM2 at -40 dBm (dBc)", 1),
    ("iip2_m40_dbm", "IIP2 at -40 dBm (dBm)", 1),
    ("im2_m30_dbc", "IM2 at -30 dBm (dBc)", 1),
    ("iip2_m30_dbm", "IIP2 at -30 dBm (dBm)", 1),
    ("im2_slope", "IM2 slope (dB/dB)", 2),
]


def slope_failures(rows):
    """A seed whose IM2 does not rise 2 dB per dB within the limit is a failed record."""
    for row in rows:
        slope = row["values"].get("im2_slope")
        if slope is not None and abs(slope - modelbench.IIP2_SLOPE) > SLOPE_LIMIT:
            row["failures"]["slope"] = f"IM2 rises {slope:.2f} dB per dB"
    return rows


def markdown(rows, source, run):
    corners = sorted({row["corner"] for row in rows if row["corner"]})
    lines = [
        "# Long IIP2 records on the model",
        "",
        f"Each row is one fixed mismatch seed at {', '.join(corners) or 'an unknown corner'}, from `{run}`. "
        "The model is built at each seed from block sweeps of decks of the whole `capsiro_i`, so the quad pair "
        "offsets, the transconductor's side gm and the loads are those of the chain's own die at that seed. "
        f"The mixer core in those decks is {source}, and the other blocks are simulated from their schematics.",
        "",
        f"- Two tones at LO+1.0 and LO+1.2 MHz, {modelbench.LONG_RECORD * 1e6:g} us recorded after settling, at "
        f"{' and '.join(f'{level:g}' for level in modelbench.LONG_LEVELS)} dBm available a tone (model).",
        "- IIP2 is referred to the available power of one tone. The IM2 slope between the two levels should be "
        f"2 dB per dB, and a seed whose slope misses it by more than {SLOPE_LIMIT} dB is listed as failed.",
        "- The model's output offset is v(ifp) - v(ifn) averaged over 20 LO periods with no RF.",
        "",
        "## Seeds",
        "",
        "| Seed | " + " | ".join(heading for _, heading, _ in COLUMNS) + " | Status |",
        "|---|" + "---|" * len(COLUMNS) + "---|",
    ]
    for row in rows:
        status = "; ".join(f"{name}: {reason}" for name, reason in row["failures"].items()) or "ok"
        lines.append(f"| {row['seed']} | "
                     + " | ".join(mismatchrecord.cell(row, name, digits) for name, _, digits in COLUMNS)
                     + f" | {status} |")
    lines += ["", "## Spread", "", "| Figure | Mean | Sigma | Least | Greatest |", "|---|---|---|---|---|"]
    for name, heading, digits in COLUMNS:
        spread = mismatchrecord.statistics(rows, name)
        if spread:
            lines.append(f"| {heading} | " + " | ".join(f"{value:.{digits}f}" for value in spread) + " |")
    failed = sum(1 for row in rows if row["failures"])
    lines += ["", f"{failed} of {len(rows)} seeds failed, listed in the Status column." if failed
              else f"All {len(rows)} seeds ran, and every IM2 slope is within its limit."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m capsiro.iip2record")
    parser.add_argument("--spec", required=True, help="spec folder of the model_iip2_long sim")
    parser.add_argument("--run", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--out", default="runs/iip2_long", help="path of the record without its suffix")
    arguments = parser.parse_args(argv)
    try:
        source = mismatchrecord.core_source(arguments.spec)
        samples = mismatchrecord.read_bench(arguments.spec, BENCH, FIGURES)
    except RecordError as error:
        print(f"iip2 record: {error}", file=sys.stderr)
        return 1
    rows = slope_failures(mismatchrecord.merge({BENCH: (samples, FIGURES)}))
    out = Path(arguments.out)
    mismatchrecord.write_csv(out.with_suffix(".csv"), rows, FIGURES)
    out.with_suffix(".md").write_text(markdown(rows, source, arguments.run))
    print(f"wrote {out.with_suffix('.md')} and {out.with_suffix('.csv')}: {len(rows)} seeds, "
          f"{sum(1 for row in rows if row['failures'])} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
