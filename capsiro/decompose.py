import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from capsiro import cputime, gain, mismatch, twotone
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks, print_figures
from capsiro.linearity import run_pool
from capsiro.netlist import NetlistError, mixer_groups, subcircuits
from capsiro.rawfile import RawFileError, read_raw, vector

SEEDS = (3, 8, 4)
RECORD = Path("runs/mismatch.csv")
RECORD_COLUMNS = {"q12": "offset_q12_mv", "q34": "offset_q34_mv", "tc": "tc_imbalance_pct",
                  "load": "load_mismatch_pct", "iip2": "iip2_dbm"}

MECHANISMS = ("difference", "mean", "tc", "load")
KNOWN_SHIFT = 5e-3
# 10 uH across the gates is 126 ohm at the 2 MHz product and 134 kohm at the tones, against about
# 18 kohm of differential bias feed, so it shorts the differential IF at the gates and leaves RF be.
TRAP = "ltrap xdut.rfp xdut.rfn 10u"
# The same 10 uH from each gate to a copy of its bias, low-passed at 160 Hz, shorts the common IF too.
HOLD = "\n".join(["rhold xdut.vbtc holdlp 1meg", "chold holdlp 0 1n", "ehold hold 0 holdlp 0 1",
                  "lholdp xdut.rfp hold 10u", "lholdn xdut.rfn hold 10u"])

SAVES = ("v(ifp)", "v(ifn)", "v(xdut.rfp)", "v(xdut.rfn)")
OUTPUT_FIGURES = ("gain_db", "im2_dbc", "iip2_dbm", "im2_over_floor_db")
GATE_FIGURES = ("gate_tone_mv", "gate_im2_diff_uv", "gate_im2_cm_uv", "gate_im2_diff_dbc", "gate_im2_cm_dbc")
FIGURES = OUTPUT_FIGURES + GATE_FIGURES


class DecompositionError(ValueError):
    pass


# SEED RECORD

def read_record(path, seeds=SEEDS):
    """Offsets (V), transconductor imbalance and load mismatch (%) and IIP2 of each seed in the mismatch record."""
    path = Path(path)
    if not path.is_file():
        raise DecompositionError(f"{path} does not exist")
    with path.open(newline="") as stream:
        rows = {row.get("seed", "").strip(): row for row in csv.DictReader(stream)}
    found = {}
    for seed in seeds:
        row = rows.get(str(seed))
        if row is None:
            raise DecompositionError(f"{path} has no row for seed {seed}")
        values = {}
        for key, column in RECORD_COLUMNS.items():
            try:
                values[key] = float(row[column])
            except (KeyError, TypeError, ValueError):
                raise DecompositionError(f"{path}: seed {seed} has no number in {column}") from None
            if not np.isfinite(values[key]):
                raise DecompositionError(f"{path}: seed {seed} has no finite {column}")
        values["q12"] *= 1e-3
        values["q34"] *= 1e-3
        found[seed] = values
    return found


# ARITHMETIC

def offset_targets(q12, q34):
    """Pair offsets of the difference-alone and mean-alone dies."""
    difference, mean = q12 - q34, (q12 + q34) / 2
    return {"difference": (difference / 2, -difference / 2), "mean": (mean, mean), "full": (q12, q34)}


def quad_shifts(targets, nominal, slope):
    """Threshold shift of q1..q4 that moves the nominal pair offsets to the targets.

    Each pair is split evenly, the first device up and the second down, so its current stays put.
    slope is the offset moved by one volt of threshold on one device of a pair.
    """
    if not slope > 0:
        raise DecompositionError(f"offset slope {slope} is not positive, so the shift sign is unknown")
    step12 = (targets[0] - nominal[0]) / slope
    step34 = (targets[1] - nominal[1]) / slope
    return {"q1": step12 / 2, "q2": -step12 / 2, "q3": step34 / 2, "q4": -step34 / 2}


def linear_step(target, nominal, shifted, step):
    """Step that moves a figure from nominal to target, from one known step's effect."""
    if shifted == nominal:
        raise DecompositionError("the known step did not move the figure")
    return (target - nominal) * step / (shifted - nominal)


def gate_figures(time, positive, negative, start, stop, tones=(twotone.LOW_OFFSET, twotone.HIGH_OFFSET),
                 product=twotone.HIGH_OFFSET - twotone.LOW_OFFSET):
    """The IM2 product at the transconductor gates, differential and common, against the tones there."""
    positive, negative = np.asarray(positive, dtype=float), np.asarray(negative, dtype=float)
    differential, common = positive - negative, (positive + negative) / 2
    tone = np.mean([abs(gain.tone_phasor(time, differential, LO_FREQUENCY + offset, start, stop))
                    for offset in tones])
    if tone <= 0:
        raise gain.MeasurementError("no tone at the transconductor gates")
    diff = abs(gain.tone_phasor(time, differential, product, start, stop))
    cm = abs(gain.tone_phasor(time, common, product, start, stop))
    if diff <= 0 or cm <= 0:
        raise gain.MeasurementError("no IM2 product at the transconductor gates")
    return {"gate_tone_mv": tone * 1e3, "gate_im2_diff_uv": diff * 1e6, "gate_im2_cm_uv": cm * 1e6,
            "gate_im2_diff_dbc": 20 * np.log10(diff / tone), "gate_im2_cm_dbc": 20 * np.log10(cm / tone)}


# ALTER STATEMENTS

def threshold_alters(groups, shifts, tag):
    """Control lines adding each group's shift (V) to the delvto of its every finger."""
    lines = []
    for name, shift in shifts.items():
        for index, element in enumerate(groups[name]):
            path = element.path(mismatch.MIXER_INSTANCE)
            variable = f"vt_{tag}_{name}_{index}"
            lines.append(f"let {variable} = @m.{path}[delvto]")
            lines.append(f"alter @m.{path}[delvto] = {variable} + {shift:.9g}")
    return "".join(line + "\n" for line in lines)


def load_element(cells, output):
    resistors = [e for e in cells[mismatch.LOAD] if e.is_resistor and not e.is_capacitor and output in e.nodes[:2]]
    if len(resistors) != 1:
        raise BenchError(f"found {len(resistors)} load resistors on {output}, expected 1")
    if not resistors[0].model.endswith("res_high_po"):
        raise BenchError(f"load on {output} is {resistors[0].model}, whose body and heads this bench cannot scale")
    return resistors[0].path(mismatch.LOAD_INSTANCE)


def load_alters(cells, scale, tag):
    """Scale body and heads of the ifp load by (1 + scale)."""
    path = load_element(cells, "ifp")
    lines = []
    for part in ("rbody", "rhead"):
        variable = f"r_{tag}_{part}"
        lines.append(f"let {variable} = @r.{path}.{part}[resistance]")
        lines.append(f"alter @r.{path}.{part}[resistance] = {variable} * {1 + scale:.9g}")
    return "".join(line + "\n" for line in lines)


# DECKS

def operating_point(chain, name, level, groups, loads, before=""):
    """Transconductor gm imbalance and load mismatch (%) at the held LO level."""
    lines = before.splitlines() + [f"alter vlo dc = {level:.6f}", "op"]
    for side in mismatch.TRANSCONDUCTOR:
        terms = [f"abs(@m.{element.path(mismatch.MIXER_INSTANCE)}[gm])" for element in groups[side]]
        lines.append(f"let {side}_gm = " + " + ".join(terms))
        lines.append(f"echo op {side}_gm $&{side}_gm")
    for output, current in loads.items():
        lines.append(f"let load_{output} = (v(vdd) - v({output})) / abs({current})")
        lines.append(f"echo op load_{output} $&load_{output}")
    log = chain.run(name, chain.fixture(chain.held_lo(level), extra=mismatch.TIE), "\n".join(lines))
    point = mismatch.echoed(log, "op", ["tcp_gm", "tcn_gm"] + [f"load_{o}" for o in loads])
    return {"tc": mismatch.ratio_pct(point["tcp_gm"], point["tcn_gm"]),
            "load": mismatch.ratio_pct(point["load_ifp"], point["load_ifn"])}


def offsets(chain, name, window, quad, before=""):
    _, differential, currents = mismatch.sweep(chain, name, *window, mismatch.FINE_STEP, quad, before=before)
    found = mismatch.pair_offsets(differential, currents)
    return found["q12"], found["q34"]


def two_tone(chain, name, before="", extra=""):
    """Output intercepts and gate products of the transistor two-tone, with the bench's alters and elements."""
    emf = 2 * gain.available_amplitude(twotone.TONE_DBM)
    rf = (f"vrf rfsrc rfsum dc 0 sin(0 {emf:.6g} {LO_FREQUENCY + twotone.LOW_OFFSET:.10g})\n"
          f"vrf2 rfsum 0 dc 0 sin(0 {emf:.6g} {LO_FREQUENCY + twotone.HIGH_OFFSET:.10g})")
    start, stop = twotone.SETTLE, twotone.SETTLE + twotone.RECORD
    control = (f"{before}option reltol={twotone.RELTOL}\nsave {' '.join(SAVES)}\n"
               f"tran {twotone.STEP:.6g} {stop:.12g} {start - 1e-9:.12g} {twotone.MAX_STEP:.6g}\nwrite {name}.raw")
    chain.run(name, chain.fixture(chain.running_lo(), rf=rf, extra=extra), control)
    plot = read_raw(chain.work / f"{name}.raw")[0]
    time = np.real(vector(plot, plot.scale))
    output = np.real(vector(plot, "v(ifp)") - vector(plot, "v(ifn)"))
    figures = twotone.intercepts(twotone.tone_levels(time, output, start, stop))
    figures.update(gate_figures(time, np.real(vector(plot, "v(xdut.rfp)")), np.real(vector(plot, "v(xdut.rfn)")),
                                start, stop))
    return {name: figures[name] for name in FIGURES}


def guarded(job):
    """A failed run comes back as its error, so the other runs still finish and print."""
    def run():
        try:
            return job()
        except (BenchError, RawFileError, gain.MeasurementError) as error:
            return error
    return run


# BENCHES

def decomposition(chain, record_path=RECORD):
    """Each seed's mechanisms one at a time on the die without mismatch."""
    record = read_record(record_path)
    cells = subcircuits(chain.netlist)
    groups = mixer_groups(cells)
    quad = {name: mismatch.fingers(groups[name], net)
            for name, net in (("q1", "sp"), ("q2", "sp"), ("q3", "sn"), ("q4", "sn"))}
    loads = mismatch.load_currents(cells)
    figures = {}

    # crossing region and the known steps
    coarse = mismatch.sweep(chain, "coarse", 0.0, chain.vdd + mismatch.PIN_OVERDRIVE, mismatch.COARSE_STEP, quad)
    levels = mismatch.crossing_levels(coarse)
    window = (min(levels) - mismatch.FINE_SPAN, max(levels) + mismatch.FINE_SPAN)
    known_quad = threshold_alters(groups, {"q1": KNOWN_SHIFT}, "known")
    known_tc = threshold_alters(groups, {"tcp": KNOWN_SHIFT}, "known")
    steps = run_pool({
        "nominal": lambda: offsets(chain, "offsets_nominal", window, quad),
        "known": lambda: offsets(chain, "offsets_known", window, quad, known_quad),
        "point": lambda: operating_point(chain, "point_nominal", levels[0], groups, loads),
        "point_known": lambda: operating_point(chain, "point_known", levels[0], groups, loads, known_tc),
    })
    nominal, point = steps["nominal"], steps["point"]
    slope = (steps["known"][0] - nominal[0]) / KNOWN_SHIFT
    figures.update({"nominal_q12_mv": nominal[0] * 1e3, "nominal_q34_mv": nominal[1] * 1e3,
                    "offset_slope": slope, "nominal_tc_pct": point["tc"], "nominal_load_pct": point["load"],
                    "tc_slope_pct_mv": (steps["point_known"]["tc"] - point["tc"]) / (KNOWN_SHIFT * 1e3)})

    # each seed's shifts, checked in DC before the transients
    alters, checks = {}, {}
    for seed, values in record.items():
        targets = offset_targets(values["q12"], values["q34"])
        for kind, target in targets.items():
            before = threshold_alters(groups, quad_shifts(target, nominal, slope), kind)
            alters[(kind, seed)] = before
            checks[(kind, seed)] = lambda name=f"offsets_{kind}_{seed}", before=before: \
                offsets(chain, name, window, quad, before)
        tc_shift = linear_step(values["tc"], point["tc"], steps["point_known"]["tc"], KNOWN_SHIFT)
        alters[("tc", seed)] = threshold_alters(groups, {"tcp": tc_shift}, "tc")
        scale = (1 + values["load"] / 100) / (1 + point["load"] / 100) - 1
        alters[("load", seed)] = load_alters(cells, scale, "load")
        for kind in ("tc", "load"):
            checks[(kind, seed)] = lambda name=f"point_{kind}_{seed}", before=alters[(kind, seed)]: \
                operating_point(chain, name, levels[0], groups, loads, before)
        figures[f"tc_s{seed}_shift_mv"] = tc_shift * 1e3
        figures[f"load_s{seed}_scale_pct"] = scale * 100
    for (kind, seed), result in run_pool(checks).items():
        if kind in ("tc", "load"):
            figures[f"{kind}_s{seed}_applied_pct"] = result[kind]
        else:
            figures[f"{kind}_s{seed}_q12_mv"] = result[0] * 1e3
            figures[f"{kind}_s{seed}_q34_mv"] = result[1] * 1e3

    # two tones, one mechanism a run
    jobs = {("floor", None): lambda: two_tone(chain, "tone_floor"),
            ("floor_trap", None): lambda: two_tone(chain, "tone_floor_trap", extra=TRAP)}
    for seed in record:
        for kind in MECHANISMS:
            jobs[(kind, seed)] = lambda kind=kind, seed=seed: two_tone(chain, f"tone_{kind}_{seed}", alters[(kind, seed)])
        jobs[("mean_trap", seed)] = lambda seed=seed: two_tone(chain, f"tone_mean_trap_{seed}", alters[("mean", seed)],
                                                               extra=TRAP)
    failures = []
    for (kind, seed), result in run_pool({key: guarded(job) for key, job in jobs.items()}).items():
        prefix = kind if seed is None else f"{kind}_s{seed}"
        if isinstance(result, Exception):
            failures.append(f"{prefix}: {result}")
            continue
        figures.update({f"{prefix}_{name}": number for name, number in result.items()})
    return figures, failures


def seed_probe(chain):
    """The full die at its seed, plain, with the gates' differential IF shorted, and with their whole IF held.

    The runs go one after the other, so that signoff -j 3 keeps three ngspice runs at most.
    """
    results = {"plain": guarded(lambda: two_tone(chain, "tone_seed"))(),
               "trap": guarded(lambda: two_tone(chain, "tone_seed_trap", extra=TRAP))(),
               "hold": guarded(lambda: two_tone(chain, "tone_seed_hold", extra=HOLD))()}
    figures, failures = {}, []
    for kind, result in results.items():
        prefix = "" if kind == "plain" else f"{kind}_"
        if isinstance(result, Exception):
            failures.append(f"{kind}: {result}")
            continue
        figures.update({f"{prefix}{name}": number for name, number in result.items()})
    return figures, failures


# RECORD

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def rows_of(figures, seed=""):
    """One row a case with the intercept and gate figures, the case and seed split from the figure names."""
    rows = {}
    for name, number in figures.items():
        for figure in FIGURES:
            if name == figure or name.endswith("_" + figure):
                head = name[:-len(figure)].rstrip("_")
                match = re.fullmatch(r"(?P<case>[a-z_]*?)(?:_s(?P<seed>\d+))?", head)
                if not match:
                    raise DecompositionError(f"figure name {name} has no case")
                case = match.group("case") or "full"
                key = (case, match.group("seed") or str(seed))
                rows.setdefault(key, {"case": case, "seed": key[1]})[figure] = number
                break
    return list(rows.values())


def im2_phasor(path):
    """Output IM2 phasor over the mean tone amplitude; every run has the same sources, so phases compare."""
    plot = read_raw(path)[0]
    time = np.real(vector(plot, plot.scale))
    output = np.real(vector(plot, "v(ifp)") - vector(plot, "v(ifn)"))
    start, stop = twotone.SETTLE, twotone.SETTLE + twotone.RECORD
    levels = twotone.tone_levels(time, output, start, stop)
    product = gain.tone_phasor(time, output, twotone.HIGH_OFFSET - twotone.LOW_OFFSET, start, stop)
    return product / ((levels["low"] + levels["high"]) / 2)


def raw_name(case, seed, probe):
    if probe:
        return "tone_seed.raw" if case == "full" else f"tone_seed_{case}.raw"
    return f"tone_{case}.raw" if not seed else f"tone_{case}_{seed}.raw"


def superposition(rows):
    """Each mechanism's change from the floor, and the floor plus all of them against the whole die at a seed (dBc)."""
    phasors = {(row["case"], row["seed"]): complex(float(row["im2_re_ppm"]), float(row["im2_im_ppm"])) for row in rows
               if row.get("im2_re_ppm") not in (None, "")}
    floor = phasors.get(("floor", ""))
    found = {}
    for seed in sorted({seed for _, seed in phasors if seed}, key=int):
        parts = [phasors.get((case, seed)) for case in MECHANISMS]
        if floor is None or None in parts:
            continue
        total = floor + sum(part - floor for part in parts)
        found[seed] = {f"{case}_dbc": 20 * np.log10(abs(part - floor) * 1e-6) for case, part in zip(MECHANISMS, parts)}
        found[seed]["sum_dbc"] = 20 * np.log10(abs(total) * 1e-6)
        if ("full", seed) in phasors:
            found[seed]["full_dbc"] = 20 * np.log10(abs(phasors[("full", seed)]) * 1e-6)
    return found


def record(arguments):
    rows = []
    for folder in sorted(Path(arguments.spec).glob("decompose/*")):
        log = folder / "command.log"
        if not log.is_file():
            raise DecompositionError(f"{log} does not exist")
        probe = "_sample_" in folder.name
        seed = folder.name.rsplit("_sample_", 1)[1] if probe else ""
        for row in rows_of(parse_figures(log.read_text(errors="replace")), seed):
            raw = folder / raw_name(row["case"], "" if probe else row["seed"], probe)
            if raw.is_file():
                phasor = im2_phasor(raw) * 1e6
                row.update({"im2_re_ppm": round(phasor.real, 2), "im2_im_ppm": round(phasor.imag, 2)})
            rows.append(row)
    if not rows:
        raise DecompositionError(f"{arguments.spec} holds no decompose run")
    with open(arguments.out, "a" if arguments.append else "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=("case", "seed") + FIGURES + ("im2_re_ppm", "im2_im_ppm"))
        if not arguments.append:
            writer.writeheader()
        writer.writerows(rows)
    with open(arguments.out, newline="") as stream:
        for seed, sums in superposition(list(csv.DictReader(stream))).items():
            print(f"seed {seed}: " + ", ".join(f"{name} {value:.1f}" for name, value in sums.items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m capsiro.decompose")
    sub = parser.add_subparsers(dest="command")
    recorder = sub.add_parser("record")
    recorder.add_argument("--spec", required=True)
    recorder.add_argument("--out", required=True)
    recorder.add_argument("--append", action="store_true")
    arguments = parser.parse_args(argv)
    if arguments.command == "record":
        try:
            return record(arguments)
        except (DecompositionError, RawFileError, gain.MeasurementError, OSError) as error:
            print(f"decompose record: {error}", file=sys.stderr)
            return 1

    chain = ChainDecks.from_environment("decomposition bench")
    try:
        seed = os.environ.get("SIGNOFF_SEED", "")
        if seed and int(seed) not in SEEDS:
            # signoff numbers samples from seed 1, so the seeds below the last probed one run too
            print("probed = 0")
            return 0
        if seed:
            figures, failures = seed_probe(chain)
            figures["probed"] = 1
        else:
            figures, failures = decomposition(chain)
    except (BenchError, NetlistError, RawFileError, gain.MeasurementError, DecompositionError) as error:
        print(f"decomposition bench failed: {error}", file=sys.stderr)
        return 1

    status = print_figures(figures, sorted(figures), "decomposition bench")
    for failure in failures:
        print(f"decomposition bench: {failure}", file=sys.stderr)
    return 1 if failures else status


if __name__ == "__main__":
    sys.exit(cputime.run(main))
