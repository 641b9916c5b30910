"""Noise bench of the I channel: F_fe at RF, the IF gain, 64 frozen LO phases and the quad's offset transfers."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from capsiro import chain, cputime, gain, netlist, noise
from capsiro.chaindeck import LO_EMF, LO_FREQUENCY, BenchError, ChainDecks
from capsiro.rawfile import RawFileError, read_raw, vector

RF_POWER_DBM = -45.0
RF_NOISE_FREQUENCY = 2140e6
NOISE_SWEEP = "lin 20 100k 2meg"   # 100 kHz steps, holds 100 kHz, 1 MHz and 2 MHz
WIDE_SWEEP = "dec 10 10k 10meg"    # for the recorded density only
DENSITY_CSV = "noise_density.csv"
OFFSET_LARGE = 10e-3
OFFSET_SMALL = 5e-3
KNOWN_CAPACITANCE = 50e-15
SLOPE_STEP = 1.2               # LO drive of the second known answer, against the nominal
SETTLE = 6e-9                  # offset transients, from .op
AVERAGE_PERIODS = 2
OFFSET_OPTIONS = "reltol=1e-4 chgtol=1e-18"
OFFSET_STEP = 0.5e-12
OFFSET_MAX_STEP = 5e-12         # 10 ps moves the known rise by 4%
TARGET_SETTLE = 20e-9
WORKERS = 3
PIN_OVERDRIVE = 0.8
COARSE_PIN_STEP = 50e-3
FINE_PIN_STEP = 5e-3

MIXER, LOAD, LO_BUFFER = "mixer_core", "mixer_load", "lo_buffer"
FIGURES_CSV = "noise_figures.csv"
INSTANCES = {MIXER: "xmix", LOAD: "xload", LO_BUFFER: "xlo"}


@dataclass(frozen=True)
class GainRun:
    name: str
    rf_frequency: float
    start: float                # window, s
    stop: float
    analysis: str
    options: str = ""


# The estimate reads its gain as the chain bench does, at a 10 MHz IF over one IF period after
# 40 ns. The 1 MHz spot reads within a few hundredths of a dB of it (runs/noise_cut.md).
IF_GAIN = GainRun("if_gain", chain.RF_MHZ * 1e6, chain.WINDOW_START_NS * 1e-9, chain.WINDOW_STOP_NS * 1e-9,
                  f"tran 10p {chain.WINDOW_STOP_NS:g}n {chain.WINDOW_START_NS - 1:g}n 10p", ".options interp")
SPOT_GAIN = GainRun("if_gain_spot", LO_FREQUENCY + 1e6, 200e-9, 1200e-9, "tran 5p 1200n 0 20p")


# NETLIST

MIXER_KINDS = {"tcp": "transconductor", "tcn": "transconductor", "injp": "injection", "injn": "injection",
               "casp": "injection", "casn": "injection", "degp": "degeneration", "degn": "degeneration",
               "skp": "sink", "skn": "sink"}


def classify(cells):
    """Quad groups q1..q4, and every other noise source as (cell, element, kind), all found by their nets."""
    groups = netlist.mixer_groups(cells)
    quads = {name: groups[name] for name in netlist.QUADS}
    others = [(MIXER, element, kind) for name, kind in MIXER_KINDS.items() for element in groups[name]]
    for cell, kind in ((LOAD, "load"), (LO_BUFFER, "lo_buffer")):
        others += [(cell, element, kind) for element in cells[cell] if element.is_mos or "res" in element.model]
    return quads, others


def device_path(cell, element):
    return element.path(f"xdut.{INSTANCES[cell]}")


def offset_lines(fingers, offset):
    """Threshold offset on every finger of a quad group."""
    return [f"alter @m.{device_path(MIXER, element)}[delvto] = {offset}" for element in fingers]


# DECKS

class Bench(ChainDecks):
    def __init__(self, root, work, header, cells_path, vdd, temp, gain_pin=None):
        super().__init__(root, work, header, cells_path, vdd, "noise bench", gain_pin=gain_pin)
        self.temp = temp

    def fixture(self, lo, rf="vrf rfsrc 0 dc 0 ac 1", extra=""):
        return super().fixture(lo, rf=rf, extra=extra)

    def frozen_lo(self, level=0.9):
        return self.held_lo(level)


# STEPS

def lo_sweep(bench, name, start, stop, step):
    control = f"dc vlo {start:.6f} {stop:.6f} {step:g}\nwrite {name}.raw v(xdut.lop) v(xdut.lon)"
    bench.run(name, bench.fixture(bench.frozen_lo()), control)
    plot = read_raw(bench.work / f"{name}.raw")[0]
    level = np.real(vector(plot, plot.scale))
    differential = np.real(vector(plot, "v(xdut.lop)") - vector(plot, "v(xdut.lon)"))
    return level, differential


def pin_sweep(bench, targets):
    """Coarse sweep of the LO pin, then a fine one between the coarse points that bracket the targets.

    The coarse sweep runs past the supply because a held pin drags vblo and the reference gate
    with it, so the pin must go further than its running peak to reach the same quad-gate voltage.
    Each coarse point is a whole number of fine steps from 0 V, so the fine sweep takes the same
    points as one fine sweep over the whole range would.
    """
    level, differential = lo_sweep(bench, "lo_sweep_coarse", 0, bench.vdd + PIN_OVERDRIVE, COARSE_PIN_STEP)
    start, stop = bracket(level, differential, targets)
    return lo_sweep(bench, "lo_sweep", start, stop, FINE_PIN_STEP)


def transient_control(name, stop, saves):
    """Offset transients move the output by millivolts, so they run at tight tolerances."""
    return (f"option {OFFSET_OPTIONS}\ntran {OFFSET_STEP:g} {stop:.12g} 0 {OFFSET_MAX_STEP:g}\n"
            f"write {name}.raw {' '.join(saves)}")


def output_level(bench, name, lo, before="", extra=""):
    """Differential output averaged over whole LO periods after settling, and the raw plot."""
    stop = SETTLE + AVERAGE_PERIODS / LO_FREQUENCY
    saves = ["v(ifp)", "v(ifn)", "v(xdut.lop)", "v(xdut.lon)"]
    bench.run(name, bench.fixture(lo, extra=extra), before + transient_control(name, stop, saves))
    plot = read_raw(bench.work / f"{name}.raw")[0]
    time = np.real(vector(plot, plot.scale))
    output = np.real(vector(plot, "v(ifp)") - vector(plot, "v(ifn)"))
    return gain.window_mean(time, output, SETTLE, stop, 1 / LO_FREQUENCY), plot


def lo_transient(bench):
    """Quad-gate waveform of the running LO over one period after the chain has settled from .op."""
    stop = TARGET_SETTLE + 1 / LO_FREQUENCY
    saves = ["v(xdut.lop)", "v(xdut.lon)"]
    bench.run("lo_transient", bench.fixture(bench.running_lo()),
              f"tran 5p {stop:.12g} {TARGET_SETTLE:.12g} 5p\nwrite lo_transient.raw {' '.join(saves)}")
    return read_raw(bench.work / "lo_transient.raw")[0]


def crossing_slope(plot):
    """Steepest quad-gate differential slope, V/s, over the averaged periods."""
    time = np.real(vector(plot, plot.scale))
    differential = np.real(vector(plot, "v(xdut.lop)") - vector(plot, "v(xdut.lon)"))
    window = time >= SETTLE
    if np.count_nonzero(window) < 3:
        raise BenchError("the offset transient holds no averaged periods")
    return float(np.max(np.abs(np.gradient(differential[window], time[window]))))


def phase_targets(plot):
    """Quad-gate differential voltage at 64 equal steps over the last LO period."""
    time = np.real(vector(plot, plot.scale))
    differential = np.real(vector(plot, "v(xdut.lop)") - vector(plot, "v(xdut.lon)"))
    stop = time[-1]
    instants = stop - (np.arange(noise.PHASE_COUNT)[::-1] + 0.5) / (noise.PHASE_COUNT * LO_FREQUENCY)
    return np.interp(instants, time, differential)


def rising_branch(level, differential):
    """The rising branch of a DC sweep of the LO pin that holds the crossing, as a slice."""
    rising = np.diff(differential) > 0
    crossing = int(np.argmin(np.abs(differential)))
    low = crossing
    while low > 0 and rising[low - 1]:
        low -= 1
    high = crossing
    while high < len(rising) and rising[high]:
        high += 1
    if high - low < 2:
        raise BenchError("the DC sweep of the LO pin has no rising branch through the crossing")
    return slice(low, high + 1)


def bracket(level, differential, targets):
    """Pin levels of the last branch point under the lowest target and the first over the highest.

    A target beyond the branch takes the branch's end, so the phase check reports the miss.
    """
    branch = rising_branch(level, differential)
    level, differential = level[branch], differential[branch]
    low = np.flatnonzero(differential <= np.min(targets))
    high = np.flatnonzero(differential >= np.max(targets))
    first = low[-1] if len(low) else 0
    last = high[0] if len(high) else len(level) - 1
    return float(level[first]), float(level[last])


def pin_levels(level, differential, targets):
    """Pin levels for the targets, on the rising branch of the DC sweep that holds the crossing."""
    branch = rising_branch(level, differential)
    return np.interp(targets, differential[branch], level[branch])


def frozen_phases(bench, levels, wide=False):
    """One .op and one or two .noise sweeps at each phase level, with the frozen quad-gate voltage echoed.

    The figures take the first sweep alone. The wide one, asked for by the recorded curves only,
    follows it at the same operating point and feeds the density.
    """
    steps = []
    for index, level in enumerate(levels):
        steps += [f"alter vlo dc = {level:.6f}",
                  "op",
                  "let gate = v(xdut.lop) - v(xdut.lon)",
                  f"echo frozen {index} $&gate"]
        sweeps = [(NOISE_SWEEP, f"phase{index}")] + ([(WIDE_SWEEP, f"phase{index}_wide")] if wide else [])
        for sweep, name in sweeps:
            steps += [f"noise v(ifp,ifn) vrf {sweep} 1",
                      "setplot noise1",
                      f"write {name}.raw",
                      "destroy all"]
    log = bench.run("phases", bench.fixture(bench.frozen_lo(levels[0])), "\n".join(steps))
    measured = {int(m.group(1)): float(m.group(2))
                for m in re.finditer(r"^frozen (\d+) (\S+)", log, re.MULTILINE)}
    if sorted(measured) != list(range(len(levels))):
        raise BenchError("the phases run did not echo every frozen quad-gate voltage")
    plots = [read_raw(bench.work / f"phase{index}.raw")[0] for index in range(len(levels))]
    wide_plots = [read_raw(bench.work / f"phase{index}_wide.raw")[0] for index in range(len(levels))] if wide else []
    return np.array([measured[index] for index in range(len(levels))]), plots, wide_plots


def noise_terms(plot, path):
    """Thermal (white) and flicker output densities of one device, V^2/Hz at each frequency."""
    names = [name for name in plot.vectors if name.startswith(f"onoise.m.{path}.")]
    if not names:
        raise BenchError(f"no noise terms for {path}")
    flicker = np.real(vector(plot, f"onoise.m.{path}.1overf")) ** 2
    thermal = sum(np.real(plot.vectors[name]) ** 2 for name in names if not name.endswith(".1overf"))
    return thermal, flicker


def resistor_terms(plot, path):
    prefix = f"onoise_r.{path}."
    names = [name for name in plot.vectors if name.startswith(prefix)
             and name.endswith("thermal")]
    if not names:
        raise BenchError(f"no noise terms for resistor {prefix}")
    return sum(np.real(plot.vectors[name]) ** 2 for name in names)


def crossing_transfer(bench, level, quads):
    """Output DC change per volt of threshold offset on a quad group with the LO frozen at the crossing."""
    steps = [f"alter vlo dc = {level:.6f}"]
    for name, fingers in quads.items():
        for sign, offset in (("plus", OFFSET_LARGE), ("minus", -OFFSET_LARGE)):
            steps += [*offset_lines(fingers, offset),
                      "op",
                      "let output = v(ifp) - v(ifn)",
                      f"echo crossing {name} {sign} $&output"]
        steps += offset_lines(fingers, 0)
    log = bench.run("crossing", bench.fixture(bench.frozen_lo(level)), "\n".join(steps))
    levels = {(m.group(1), m.group(2)): float(m.group(3))
              for m in re.finditer(r"^crossing (\S+) (plus|minus) (\S+)", log, re.MULTILINE)}
    transfers = {}
    for name in quads:
        if (name, "plus") not in levels or (name, "minus") not in levels:
            raise BenchError(f"crossing run did not echo both offsets of {name}")
        transfers[name] = (levels[(name, "plus")] - levels[(name, "minus")]) / (2 * OFFSET_LARGE)
    return transfers


def offset_runs(bench, quads, crossing_level):
    """LO transients with a threshold offset on one quad group each, and the three checks.

    The frozen pair holds the LO at the crossing through the same transient, so its transfer
    must equal the .op transfer there: a known answer for the averaging and the tolerances.
    """
    running = bench.running_lo()
    jobs = {}
    for name in quads:
        for tag, offset in (("p10", OFFSET_LARGE), ("m10", -OFFSET_LARGE)):
            jobs[(name, tag)] = (offset, "", running)
    first = netlist.QUADS[0]
    for tag, offset in (("p5", OFFSET_SMALL), ("m5", -OFFSET_SMALL)):
        jobs[(first, tag)] = (offset, "", running)
    known = f"cknown xdut.{INSTANCES[MIXER]}.{netlist.GROUP_NETS[first][1]} 0 {KNOWN_CAPACITANCE}"
    for tag, offset in (("p10c", OFFSET_LARGE), ("m10c", -OFFSET_LARGE)):
        jobs[(first, tag)] = (offset, known, running)
    for tag, offset in (("p10f", OFFSET_LARGE), ("m10f", -OFFSET_LARGE)):
        jobs[(first, tag)] = (offset, "", bench.frozen_lo(crossing_level))
    stronger = bench.running_lo(SLOPE_STEP * LO_EMF)
    for tag, offset in (("p10s", OFFSET_LARGE), ("m10s", -OFFSET_LARGE)):
        jobs[(first, tag)] = (offset, "", stronger)

    def one(key):
        offset, extra, lo = jobs[key]
        before = "\n".join(offset_lines(quads[key[0]], offset)) + "\n"
        level, plot = output_level(bench, f"offset_{key[0]}_{key[1]}", lo, before=before, extra=extra)
        return key, (level, crossing_slope(plot))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = dict(pool.map(one, list(jobs)))
    levels = {key: level for key, (level, _) in runs.items()}
    slopes = {key: slope for key, (_, slope) in runs.items()}

    transfers = {}
    for name in quads:
        transfers[name] = (levels[(name, "p10")] - levels[(name, "m10")]) / (2 * OFFSET_LARGE)
    small = (levels[(first, "p5")] - levels[(first, "m5")]) / (2 * OFFSET_SMALL)
    try:
        noise.offset_transfer(levels[(first, "p10")], levels[(first, "m10")],
                              levels[(first, "p5")], levels[(first, "m5")])
    except noise.NoiseError as error:
        print(f"noise bench: {error}", file=sys.stderr)
    raised = (levels[(first, "p10c")] - levels[(first, "m10c")]) / (2 * OFFSET_LARGE)
    frozen = (levels[(first, "p10f")] - levels[(first, "m10f")]) / (2 * OFFSET_LARGE)
    steeper = (levels[(first, "p10s")] - levels[(first, "m10s")]) / (2 * OFFSET_LARGE)
    slope_ratio = ((slopes[(first, "p10s")] + slopes[(first, "m10s")])
                   / (slopes[(first, "p10")] + slopes[(first, "m10")]))
    return transfers, small, raised, frozen, first, (steeper / transfers[first], slope_ratio)


def load_resistance(bench, cells):
    """Load resistance on ifp from the operating point, drop over the current of the resistors there."""
    resistors = [element for element in cells[LOAD] if "res" in element.model and "ifp" in element.nodes[:2]]
    if not resistors:
        raise BenchError(f"no load resistor on ifp in {LOAD}")
    current = " + ".join(f"abs(@r.{device_path(LOAD, element)}.rbody[i])" for element in resistors)
    log = bench.run("load", bench.fixture(bench.frozen_lo()),
                    f"op\nlet rload = (v(vdd) - v(ifp)) / ({current})\necho loadres $&rload")
    match = re.search(r"^loadres (\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError("load run did not echo the load resistance")
    return float(match.group(1))


def front_end(bench, level):
    control = (f"noise v(xdut.rfp,xdut.rfn) vrf lin 1 {RF_NOISE_FREQUENCY} {RF_NOISE_FREQUENCY} 1\n"
               "setplot noise1\nwrite front_end.raw")
    bench.run("front_end", bench.fixture(bench.frozen_lo(level)), control)
    plot = read_raw(bench.work / "front_end.raw")[0]
    total = float(np.real(vector(plot, "onoise_spectrum"))[0]) ** 2
    source = float(np.real(vector(plot, "onoise_rrf"))[0]) ** 2
    return noise.front_end_factor(total, source, bench.temp)


def if_gain(bench, run=IF_GAIN):
    emf = 2 * gain.available_amplitude(RF_POWER_DBM)
    rf = f"vrf rfsrc 0 dc 0 ac 1 sin(0 {emf:.6g} {run.rf_frequency})"
    saves = ["v(ifp)", "v(ifn)", "v(xdut.rfp)", "v(xdut.rfn)", "v(xdut.lop)", "v(xdut.lon)"]
    control = f"{run.analysis}\nwrite {run.name}.raw {' '.join(saves)}"
    bench.run(run.name, bench.fixture(bench.running_lo(), rf=rf, extra=run.options), control)
    gain_db, phase = chain.measure(bench.work / f"{run.name}.raw", RF_POWER_DBM, run.rf_frequency / 1e6,
                                   LO_FREQUENCY / 1e6, run.start * 1e9, run.stop * 1e9)
    if gain.polarity_swapped(phase):
        raise BenchError(f"IF output is {phase:.0f} degrees from the commutated gate signal")
    return gain_db


def gain_flatness(bench):
    """The estimate's 10 MHz IF gain against the gain at the 1 MHz spot, which takes a 1.2 us transient."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        short, spot = pool.submit(if_gain, bench, IF_GAIN), pool.submit(if_gain, bench, SPOT_GAIN)
        short_db, spot_db = short.result(), spot.result()
    print(f"if_gain_db = {short_db:.4f}")
    print(f"if_gain_spot_db = {spot_db:.4f}")
    print(f"if_gain_spot_difference_db = {spot_db - short_db:+.4f}")


# ESTIMATE

def mixer_devices(others, quads, plots, crossing, frozen_transfer, transfers):
    frequencies = np.real(vector(plots[0], plots[0].scale))
    devices = []
    for cell, element, kind in others:
        path = device_path(cell, element)
        if element.is_mos:
            terms = [noise_terms(plot, path) for plot in plots]
            thermal = np.array([np.mean(t) for t, _ in terms])
            flicker = np.array([f for _, f in terms])
        else:
            thermal = np.array([np.mean(resistor_terms(plot, path)) for plot in plots])
            flicker = np.zeros((len(plots), len(frequencies)))
        devices.append(noise.Device(name=f"{cell}.{element.name}", kind=kind, thermal=thermal, flicker=flicker))

    # Fingers flicker independently, so a group's powers add and its own transfer refers them to the gate.
    for name, fingers in quads.items():
        terms = [[noise_terms(plot, device_path(MIXER, element)) for element in fingers] for plot in plots]
        thermal = np.array([sum(np.mean(t) for t, _ in phase) for phase in terms])
        flicker = np.array([sum(f for _, f in phase) for phase in terms])
        devices.append(noise.Device(name=f"{MIXER}.{name}", kind="quad", thermal=thermal, flicker=flicker,
                                    gate_flicker=flicker[crossing] / frozen_transfer[name] ** 2,
                                    transfer=transfers[name]))
    return frequencies, devices


def density(devices, frequencies, targets, gain_db, f_fe):
    """Output density S_out and its white floor at each frequency, V^2/Hz."""
    floor = noise.source_noise(gain_db) * f_fe
    floor += sum(noise.device_terms(device, frequencies, targets)[0] for device in devices)
    total = noise.source_noise(gain_db) * f_fe + noise.mixer_noise(devices, frequencies, targets)
    return total, np.full(len(frequencies), floor)


def write_density(path, sweeps):
    """The sweeps' densities on one frequency axis, the first sweep's point kept where two meet.

    The mark column names the points that the flicker rise and the noise figure are read at.
    """
    marks = {noise.RISE_LOW: "rise_low", noise.SPOT: "spot", noise.RISE_HIGH: "rise_high"}
    points = {}
    for frequencies, total, floor in sweeps:
        for frequency, level, white in zip(frequencies, total, floor):
            if not any(abs(frequency / known - 1) < 1e-6 for known in points):
                points[frequency] = (level, white)
    lines = ["frequency_hz,density_v2_per_hz,floor_v2_per_hz,mark"]
    for frequency in sorted(points):
        mark = next((word for known, word in marks.items() if abs(frequency / known - 1) < 1e-6), "")
        level, white = points[frequency]
        lines.append(f"{frequency:.6g},{level:.6g},{white:.6g},{mark}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_breakdown(path, devices, frequencies, targets, gain_db):
    """Each device's share of N_mix at 100 kHz, 1 MHz and 2 MHz, in units of the source floor."""
    unit = noise.source_noise(gain_db)
    columns = [noise.frequency_index(frequencies, f) for f in (noise.RISE_LOW, noise.SPOT, noise.RISE_HIGH)]
    lines = ["device,kind,thermal,flicker_100k,flicker_1m,flicker_2m,plain_flicker_1m"]
    for device in devices:
        thermal, coherent = noise.device_terms(device, frequencies, targets)
        plain = np.mean(device.flicker, axis=0)
        values = [thermal] + [coherent[c] for c in columns] + [plain[columns[1]]]
        lines.append(",".join([device.name, device.kind] + [f"{v / unit:.4g}" for v in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_figures(path, gain_pin, figures):
    """The headline estimates as a small table, which make curves records for the datasheet."""
    lines = ["gain_pin,figure,value"] + [f"{gain_pin},{name},{value:.4f}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--density", action="store_true", help="also write the output density from 10 kHz to 10 MHz")
    parser.add_argument("--gain-pin", choices=("high", "low"), default="high",
                        help="gain pin at vdd (high gain) or at 0 V (low gain)")
    parser.add_argument("--gain-flatness", action="store_true",
                        help="only print the estimate's 10 MHz IF gain against the gain at a 1 MHz IF")
    args = parser.parse_args(argv)
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        bench = Bench(args.root, work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      gain_pin=0.0 if args.gain_pin == "low" else None)
    except KeyError as missing:
        sys.exit(f"noise bench: {missing} is not set")

    if args.gain_flatness:
        try:
            gain_flatness(bench)
        except (BenchError, RawFileError, gain.MeasurementError) as error:
            print(f"noise bench failed: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        netlist.check_parsed(bench.netlist, MIXER)
        cells = netlist.subcircuits(bench.netlist)
        for cell in (MIXER, LOAD, LO_BUFFER):
            if cell not in cells:
                raise BenchError(f"{cell} is not in {bench.netlist}")
        quads, others = classify(cells)

        # phase targets from the running LO
        targets = phase_targets(lo_transient(bench))
        levels = pin_levels(*pin_sweep(bench, targets), targets)
        measured, plots, wide_plots = frozen_phases(bench, levels, args.density)
        phase_error = np.max(np.abs(measured - targets))

        crossing = int(np.argmin(np.abs(targets)))
        frozen_transfer = crossing_transfer(bench, levels[crossing], quads)
        transfers, small, raised, frozen, first, (transfer_ratio, slope_ratio) = offset_runs(
            bench, quads, levels[crossing])
        resistance = load_resistance(bench, cells)
        rise = abs(raised) - abs(transfers[first])
        expected_rise = 2 * KNOWN_CAPACITANCE * LO_FREQUENCY * resistance
        f_fe = front_end(bench, levels[0])
        gain_db = if_gain(bench)

        frequencies, devices = mixer_devices(others, quads, plots, crossing, frozen_transfer, transfers)
        estimate = noise.noise_estimate(devices, frequencies, targets, measured, gain_db, f_fe)
        write_breakdown(bench.work / "breakdown.csv", devices, frequencies, targets, gain_db)

        if args.density:
            wide_frequencies, wide_devices = mixer_devices(others, quads, wide_plots, crossing, frozen_transfer,
                                                           transfers)
            write_density(bench.work / DENSITY_CSV, [
                (frequencies, *density(devices, frequencies, targets, gain_db, f_fe)),
                (wide_frequencies, *density(wide_devices, wide_frequencies, targets, gain_db, f_fe))])
    except (BenchError, netlist.NetlistError, RawFileError, noise.NoiseError, gain.MeasurementError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1

    # FIGURES
    quad_names = list(quads)
    write_figures(bench.work / FIGURES_CSV, args.gain_pin,
                  {"nf_dsb_db": estimate.nf_dsb_db, "flicker_rise_db": estimate.flicker_rise_db,
                   "if_gain_db": gain_db})
    print(f"nf_dsb_db = {estimate.nf_dsb_db:.4f}")
    print(f"flicker_rise_db = {estimate.flicker_rise_db:.4f}")
    print(f"nf_plain_db = {estimate.nf_plain_db:.4f}")
    print(f"flicker_rise_plain_db = {estimate.flicker_rise_plain_db:.4f}")
    print(f"nf_fe_db = {10 * np.log10(f_fe):.4f}")
    print(f"if_gain_db = {gain_db:.4f}")
    print(f"phase_error_mv = {phase_error * 1e3:.4f}")
    print(f"quad_transfer = {np.mean([abs(transfers[n]) for n in quad_names]):.4f}")
    print(f"quad_frozen_transfer = {np.mean([abs(frozen_transfer[n]) for n in quad_names]):.4f}")
    print(f"transfer_linearity_pct = {100 * abs(small / transfers[first] - 1):.3f}")
    print(f"frozen_transfer_error_pct = {100 * abs(frozen / frozen_transfer[first] - 1):.3f}")
    print(f"known_rise = {rise:.4f}")
    print(f"known_rise_expected = {expected_rise:.4f}")
    print(f"known_rise_error_pct = {100 * abs(rise / expected_rise - 1):.3f}")
    # With the LO running, the transfer follows the time that the pair spends near its crossing.
    print(f"transfer_ratio = {transfer_ratio:.4f}")
    print(f"slope_ratio = {slope_ratio:.4f}")
    print(f"slope_answer_error_pct = {100 * abs(transfer_ratio * slope_ratio - 1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(cputime.run(main))
