"""Processor time of each bench run, and its sum by bench over a signoff run folder."""

import argparse
import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = "cpu_s"
FIGURE_LINE = re.compile(rf"^{FIGURE} = (\S+)\s*$", re.MULTILINE)
# ngspice here prints no CPU time in batch mode, so a deck's cost is its own analysis time
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
LOGS = ("command.log", "post.log")


class CostError(RuntimeError):
    pass


def seconds():
    """User plus system time of this process and of every child that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run(main):
    """Run a bench's main and print its processor time, whether or not it failed."""
    try:
        return main()
    finally:
        print(f"{FIGURE} = {seconds():.1f}", flush=True)


def analysis_seconds(log):
    """Sum of ngspice's analysis times in a deck's log; a log without one fails."""
    values = [float(value) for value in ANALYSIS_LINE.findall(log)]
    if not values:
        raise CostError("the deck's log holds no ngspice analysis time")
    return sum(values)


# SUMMARY

def run_seconds(folder):
    """The cpu_s that one run folder's bench printed, or None where it printed none."""
    for name in LOGS:
        path = folder / name
        if path.exists():
            found = FIGURE_LINE.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def collect(root):
    """CPU seconds of every run under a signoff output folder, by the group and bench that ran it.

    A run folder is one that holds a bench's log. Its bench is the folder above it, and its group
    the path from the output folder down to the bench (spec, or a planted fault's folder).
    """
    root = Path(root)
    runs = defaultdict(list)
    missing = []
    folders = sorted({path.parent for name in LOGS for path in root.rglob(name)})
    if not folders:
        raise CostError(f"no bench run under {root}")
    for folder in folders:
        value = run_seconds(folder)
        key = (str(folder.parent.parent.relative_to(root)), folder.parent.name)
        if value is None:
            missing.append(folder)
        else:
            runs[key].append(value)
    return runs, missing


def table(runs):
    lines = ["| Group | Bench | Runs | CPU-minutes | Per run |", "|---|---|---|---|---|"]
    total = 0.0
    for (group, bench), values in sorted(runs.items(), key=lambda item: -sum(item[1])):
        total += sum(values)
        lines.append(f"| {group} | {bench} | {len(values)} | {sum(values) / 60:.1f} | {sum(values) / 60 / len(values):.2f} |")
    lines.append(f"| all | | {sum(len(v) for v in runs.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m capsiro.cputime")
    parser.add_argument("folder", type=Path, help="signoff output folder, such as build/signoff/capsiro")
    arguments = parser.parse_args(argv)
    try:
        runs, missing = collect(arguments.folder)
    except (CostError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(table(runs))
    for folder in missing:
        print(f"cputime: {folder} printed no {FIGURE}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
