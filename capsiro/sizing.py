"""Device widths from the gm/ID tables at each block's operating point."""

import argparse
import sys

import numpy as np

from capsiro import tables

# OPERATING POINTS
# block, device, type, L (um), drain current a device (A), gm/ID target (1/V)
POINTS = [
    ("lna", "M1 input", "nfet_01v8", 0.15, 3.0e-3, 12.0),
    ("lna", "M2 cascode", "nfet_01v8", 0.15, 3.0e-3, 10.0),
    ("balun", "common source", "nfet_01v8", 0.15, 1.0e-3, 10.0),
    ("balun", "common gate", "nfet_01v8", 0.15, 1.0e-3, 10.0),
    ("mixer_core", "transconductor", "nfet_01v8", 0.15, 1.5e-3, 8.0),
    ("mixer_core", "injection", "pfet_01v8", 1.0, 0.975e-3, 3.5),
    ("mixer_core", "injection cascode", "pfet_01v8", 0.15, 0.975e-3, 10.0),
    ("mixer_core", "quad, one side on", "nfet_01v8", 0.15, 0.5e-3, 12.0),
    ("lo_buffer", "pair, balanced", "nfet_01v8", 0.15, 1.25e-3, 10.0),
    ("lo_buffer", "tail", "nfet_01v8", 0.5, 2.5e-3, 8.0),
]


def width_for(table, length, current, gm_id):
    """Width in um that carries the current at the gm/ID target, at the nearest tabulated length."""
    lengths = np.unique(table["l_um"])
    nearest = lengths[np.argmin(np.abs(lengths - length))]
    if abs(nearest - length) > 1e-6:
        raise ValueError(f"length {length} um is not tabulated (nearest {nearest} um)")
    rows = table["l_um"] == nearest
    gm_ids = table["gm_id"][rows]
    densities = table["id_per_um"][rows]
    ft = table["ft_hz"][rows]

    # gm/ID falls monotonically with current density above weak inversion
    order = np.argsort(gm_ids)
    gm_sorted, density_sorted, ft_sorted = gm_ids[order], densities[order], ft[order]
    if not gm_sorted[0] <= gm_id <= gm_sorted[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {gm_sorted[0]:.1f} to {gm_sorted[-1]:.1f} at L {length} um")
    density = float(np.interp(gm_id, gm_sorted, density_sorted))
    return current / density, density, float(np.interp(gm_id, gm_sorted, ft_sorted))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)

    loaded = {}
    print(f"{'block':<11} {'device':<20} {'type':<10} {'L um':>5} {'I mA':>6} {'gm/ID':>6} "
          f"{'A/um':>9} {'fT GHz':>7} {'W um':>7}")
    for block, device, kind, length, current, gm_id in POINTS:
        if kind not in loaded:
            loaded[kind] = tables.load(kind, args.corner, args.tables)
        width, density, ft = width_for(loaded[kind], length, current, gm_id)
        print(f"{block:<11} {device:<20} {kind:<10} {length:>5.2f} {current * 1e3:>6.3f} {gm_id:>6.1f} "
              f"{density:>9.3g} {ft / 1e9:>7.1f} {width:>7.1f}")


if __name__ == "__main__":
    sys.exit(main())
