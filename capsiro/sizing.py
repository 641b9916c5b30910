"""Device widths from the gm/ID tables at each block's operating point, against the netlists."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from capsiro import tables

# OPERATING POINTS
# block, device group, type, L (um), drain current of the group (A), gm/ID target (1/V), instances
POINTS = [
    ("lna", "M1 input", "nfet_01v8", 0.15, 3.0e-3, 14.0, r"xm1"),
    ("lna", "M2 cascode", "nfet_01v8", 0.15, 3.0e-3, 14.0, r"xm2"),
    ("balun", "common source", "nfet_01v8", 0.15, 1.25e-3, 12.5, r"xmcs"),
    ("balun", "common gate", "nfet_01v8", 0.15, 0.75e-3, 12.5, r"xmcg"),
    ("mixer_core", "transconductor, a side", "nfet_01v8", 0.15, 1.5e-3, 9.0, r"xtcp\d+"),
    ("mixer_core", "injection", "pfet_01v8_lvt", 1.0, 1.0e-3, 5.0, r"xinjp"),
    ("mixer_core", "injection cascode", "pfet_01v8_lvt", 0.35, 0.975e-3, 6.0, r"xcasp"),
    ("mixer_core", "quad, at the crossing", "nfet_01v8_lvt", 0.18, 0.28e-3, 14.5, r"xq1"),
    ("lo_buffer", "pair, balanced", "nfet_01v8", 0.15, 1.25e-3, 6.5, r"xinp"),
    ("lo_buffer", "tail", "nfet_01v8", 0.5, 2.5e-3, 5.3, r"xtail"),
]


def width_for(table, length, current, gm_id):
    """Width in um that carries the current at the gm/ID target, at a tabulated length."""
    rows = np.abs(table["l_um"] - length) < 1e-6
    if not np.any(rows):
        raise ValueError(f"length {length} um is not tabulated")
    gm_ids, densities, ft = table["gm_id"][rows], table["id_per_um"][rows], table["ft_hz"][rows]

    # above weak inversion gm/ID falls as the current density rises
    strong = densities > densities.max() * 1e-3
    order = np.argsort(gm_ids[strong])
    gm_sorted = gm_ids[strong][order]
    density_sorted = densities[strong][order]
    ft_sorted = ft[strong][order]
    if not gm_sorted[0] <= gm_id <= gm_sorted[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {gm_sorted[0]:.1f} to {gm_sorted[-1]:.1f} at L {length} um")
    density = float(np.interp(gm_id, gm_sorted, density_sorted))
    return current / density, density, float(np.interp(gm_id, gm_sorted, ft_sorted))


def netlist_width(path, pattern):
    """Total W of the instances whose names match, from a hand-written subcircuit."""
    total, found = 0.0, 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(pattern, words[0]):
            match = re.search(r"\bw=([0-9.]+)", line)
            if not match:
                raise ValueError(f"{path}: {words[0]} has no w=")
            total += float(match.group(1))
            found += 1
    if not found:
        raise ValueError(f"{path}: no instance matches {pattern}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--circuits", default="circuits")
    args = parser.parse_args(argv)

    loaded = {}
    print(f"{'block':<11} {'device':<23} {'type':<14} {'L um':>5} {'I mA':>6} {'gm/ID':>6} "
          f"{'A/um':>9} {'fT GHz':>7} {'W um':>7} {'netlist':>8}")
    for block, device, kind, length, current, gm_id, pattern in POINTS:
        if kind not in loaded:
            loaded[kind] = tables.load(kind, args.corner, args.tables)
        width, density, ft = width_for(loaded[kind], length, current, gm_id)
        drawn = netlist_width(Path(args.circuits) / f"{block}.spice", pattern)
        print(f"{block:<11} {device:<23} {kind:<14} {length:>5.2f} {current * 1e3:>6.3f} {gm_id:>6.1f} "
              f"{density:>9.3g} {ft / 1e9:>7.1f} {width:>7.1f} {drawn:>8.1f}")


if __name__ == "__main__":
    sys.exit(main())
