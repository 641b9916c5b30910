"""gm/ID, fT and current-density tables of nfet_01v8 and pfet_01v8 from ngspice sweeps."""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from capsiro.rawfile import read_raw, vector

WIDTH_UM = 5.0
VGS_STEP = 0.01
# the low-threshold PMOS has no model below L 0.35
DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", [0.35, 0.5, 0.75, 1.0, 1.5, 2.0]),
}


def junctions(width):
    # one finger, 0.29 um of diffusion beyond the gate
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def deck(device, corner, pdk_root, vdd, vds, temp):
    model, lengths = DEVICES[device]
    pmos = device.startswith("p")
    lines = [f"* {device} sweep at {corner}",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vgs g 0 0"]

    # GATE SWEEP
    # Each length has its own drain supply so that one sweep gives every device.
    saves = []
    for index, length in enumerate(lengths):
        name = f"xm{index}"
        if pmos:
            lines.append(f"vd{index} d{index} 0 {vdd - vds}")
            lines.append(f"egate{index} gp{index} 0 vdd g 1")
            lines.append(f"{name} d{index} gp{index} vdd vdd {model} w={WIDTH_UM} l={length} "
                         f"{junctions(WIDTH_UM)}")
        else:
            lines.append(f"vd{index} d{index} 0 {vds}")
            lines.append(f"{name} d{index} g 0 0 {model} w={WIDTH_UM} l={length} "
                         f"{junctions(WIDTH_UM)}")
        for parameter in ("id", "gm", "gds", "cgg", "vth"):
            saves.append(f"@m.{name}.m{model}[{parameter}]")
    lines.append(".save " + " ".join(saves))
    lines += [".control",
              "set num_threads=1",
              f"dc vgs 0 {vdd} {VGS_STEP}",
              "write sweep.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, out_dir, pdk_root, vdd=1.8, temp=27):
    work = out_dir / f"{device}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(device, corner, pdk_root, vdd, vdd / 2, temp))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    (work / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {work / 'sweep.sp'}, see sweep.log")

    plot = read_raw(work / "sweep.raw")[0]
    vgs = np.real(vector(plot, plot.scale))
    model, lengths = DEVICES[device]
    rows = []
    for index, length in enumerate(lengths):
        prefix = f"@m.xm{index}.m{model}"
        current = np.abs(np.real(vector(plot, f"i({prefix}[id])")))
        gm = np.real(vector(plot, f"{prefix}[gm]"))
        gds = np.real(vector(plot, f"{prefix}[gds]"))
        cgg = np.real(vector(plot, f"{prefix}[cgg]"))
        vth = np.abs(np.real(vector(plot, f"v({prefix}[vth])")))
        for k in range(len(vgs)):
            if current[k] < 1e-9:
                continue
            rows.append({
                "l_um": length,
                "vgs": round(vgs[k], 4),
                "vov": round(vgs[k] - vth[k], 4),
                "id_per_um": current[k] / WIDTH_UM,
                "gm_id": gm[k] / current[k],
                "ft_hz": gm[k] / (2 * np.pi * cgg[k]),
                "gm_gds": gm[k] / gds[k] if gds[k] > 0 else float("inf"),
                "cgg_per_um": cgg[k] / WIDTH_UM,
            })

    table = out_dir / f"{device}_{corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return table


def load(device, corner="tt", directory="build/tables"):
    path = Path(directory) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run make tables")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    out_dir = Path(args.out)
    for device in DEVICES:
        print(run(device, args.corner, out_dir, pdk_root))


if __name__ == "__main__":
    main()
