"""The chain's Verilog-A model: compile, card, decks and the figures taken on it."""

from pathlib import Path

import numpy as np

from capsiro import gain, ngspicelog, simulator
from capsiro.chaindeck import LO_FREQUENCY, BenchError

SOURCE = Path(__file__).resolve().parents[1] / "model" / "capsiro_model.va"
MODULE = "capsiro_model"
RELTOL = 1e-9
MAX_STEP = 2e-12
SETTLE = 100e-9
SAVE_STEP = 10e-12

# Model parameters in the card, each with the block parameter it is read from.
CARD = {
    "input_gain": "input_gain", "input_f0": "input_f0_hz", "input_q": "input_q",
    "lna_g2": "lna_g2_per_v", "lna_g3": "lna_g3_per_v2",
    "lna_gain": "lna_gain", "lna_f0": "lna_f0_hz", "lna_q": "lna_q",
    "balun_g2": "balun_g2_per_v", "balun_g3": "balun_g3_per_v2",
    "balun_gain": "balun_gain", "balun_f0": "balun_f0_hz", "balun_q": "balun_q",
    "tc_g1_p": "tc_g1_p_s", "tc_g2_p": "tc_g2_p_a_per_v2", "tc_g3_p": "tc_g3_p_a_per_v3",
    "tc_g1_n": "tc_g1_n_s", "tc_g2_n": "tc_g2_n_a_per_v2", "tc_g3_n": "tc_g3_n_a_per_v3",
    "quad_p": "quad_p_a", "quad_n": "quad_n_a", "clip_width": "clip_width_a",
    "source_c_p": "source_c_p_f", "source_c_n": "source_c_n_f",
    "source_g_p": "source_g_p_s", "source_g_n": "source_g_n_s",
    "quad_vk_12": "quad_vk_12_v", "quad_vk_34": "quad_vk_34_v",
    "quad_offset_12": "quad_offset_12_v", "quad_offset_34": "quad_offset_34_v",
    "quad_vk_sub": "quad_vk_sub_v", "quad_vk_power": "quad_vk_power",
    "load_p": "load_p_ohm", "load_n": "load_n_ohm", "out_c_p": "out_c_p_f", "out_c_n": "out_c_n_f",
}
LO_PARAMETERS = ("lo_diff_1_v", "lo_diff_3_v", "lo_diff_3_deg", "lo_cm_v", "lo_cm_2_v", "lo_cm_2_deg", "vdd_v")
OUTPUT_LOAD = 1e-12
INSTANCE = "nmodel"
GATES = f"v({INSTANCE}#tc)"    # the transconductor gates' differential, an inner node of the model


def compile_model(work, source=SOURCE):
    """OpenVAF build of the model into the work folder; returns the OSDI file."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    target = work / f"{MODULE}.osdi"
    result = simulator.run(["openvaf", str(source), "-o", str(target)],
                            capture_output=True, text=True)
    (work / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {source}, see {work / 'openvaf.log'}")
    return target


def card(blocks):
    missing = [name for name in list(CARD.values()) + list(LO_PARAMETERS) if name not in blocks]
    if missing:
        raise BenchError(f"block parameters missing: {', '.join(missing)}")
    values = " ".join(f"{name}={float(blocks[source]):.9g}" for name, source in CARD.items())
    return f".model capsiro {MODULE} {values}"


def lo_sources(blocks, frequency=LO_FREQUENCY):
    """The quad gates as measured: differential fundamental and third, common mode and its second."""
    omega = 2 * np.pi * frequency
    diff = (f"{blocks['lo_diff_1_v']:.6g} * cos({omega:.17g} * time) + {blocks['lo_diff_3_v']:.6g}"
            f" * cos({3 * omega:.17g} * time + {np.radians(blocks['lo_diff_3_deg']):.6g})")
    common = (f"{blocks['lo_cm_v']:.6g} + {blocks['lo_cm_2_v']:.6g}"
              f" * cos({2 * omega:.17g} * time + {np.radians(blocks['lo_cm_2_deg']):.6g})")
    return f"blop lop 0 v = {common} + ({diff}) / 2\nblon lon 0 v = {common} - ({diff}) / 2"


def rf_sources(tones):
    """Series sources of (frequency, available dBm) tones behind the 50 ohm source."""
    if not tones:
        return "vrf0 rfsrc 0 dc 0"
    lines, node = [], "rfsrc"
    for index, (frequency, power_dbm) in enumerate(tones):
        emf = 2 * gain.available_amplitude(power_dbm)
        after = "0" if index == len(tones) - 1 else f"rfsum{index}"
        lines.append(f"vrf{index} {node} {after} dc 0 sin(0 {emf:.9g} {frequency:.10g})")
        node = after
    return "\n".join(lines)


class ModelDecks:
    """Transient decks of the model alone, with the chain bench's sources and loads."""

    def __init__(self, work, osdi, blocks, title="capsiro model"):
        self.work, self.osdi = Path(work), Path(osdi).resolve()
        self.blocks = dict(blocks)
        self.card = card(self.blocks)
        self.title = title
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / ".spiceinit").write_text(f"set num_threads=1\nset filetype=binary\nosdi {self.osdi}\n")

    def deck(self, tones):
        return "\n".join([
            f"vdd vdd 0 {self.blocks['vdd_v']:.6g}",
            rf_sources(tones),
            "rrf rfsrc rf 50",
            lo_sources(self.blocks),
            "cifp ifp 0 1p",
            "cifn ifn 0 1p",
            f"{INSTANCE} rf lop lon ifp ifn vdd capsiro",
            self.card,
        ])

    def run(self, name, tones, stop, start=0.0, max_step=None):
        """Transient of the differential output; returns time and v(ifp) - v(ifn)."""
        time, vectors = self.run_vectors(name, tones, stop, start, max_step)
        return time, vectors["v(ifp)"] - vectors["v(ifn)"]

    def run_vectors(self, name, tones, stop, start=0.0, max_step=None, probes=()):
        """Transient with the outputs and the probes saved; returns time and each vector by name."""
        from capsiro.rawfile import read_raw, vector
        max_step = max_step or MAX_STEP
        names = ("v(ifp)", "v(ifn)") + tuple(probes)
        # A step chosen by the local error follows the signal, and that alone put odd IF harmonics
        # and IM3 near -90 dBc on a linear card. trtol=1000 holds every step at max_step.
        # interp keeps only the save grid in the raw file.
        control = (f"option reltol={RELTOL} abstol=1e-15 vntol=1e-9 trtol=1000 interp\nsave {' '.join(names)}\n"
                   f"tran {SAVE_STEP:.6g} {stop:.12g} {start:.12g} {max_step:.6g}\nwrite {name}.raw")
        deck = self.work / f"{name}.sp"
        deck.write_text(f"* {self.title} {name}\n{self.deck(tones)}\n.control\n{control}\n.endc\n.end\n")
        result = simulator.run(["ngspice", "-b", deck.name], cwd=self.work,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.work / f"{name}.log").write_text(log)
        if result.returncode != 0 or ngspicelog.failure(log):
            raise BenchError(f"ngspice failed in {name}, see {self.work / (name + '.log')}")
        plot = read_raw(self.work / f"{name}.raw")[0]
        time = np.real(vector(plot, plot.scale))
        return time, {probe: np.real(vector(plot, probe)) for probe in names}


# QUASI-STATIC CORE

def vk_law(ratio, vk_bias, vk_sub, power):
    """Vk of a pair at a side current of ratio times its bias, as the Verilog-A writes it."""
    return vk_sub + (vk_bias - vk_sub) * np.maximum(ratio, 1e-9) ** power


def vk_slope(blocks, pair):
    """d ln Vk / d ln I of the law at the bias."""
    vk = blocks[f"quad_vk_{pair}_v"]
    return blocks["quad_vk_power"] * (vk - blocks["quad_vk_sub_v"]) / vk


def core_law(blocks, lo_differential, gate_differential):
    """I(ifp) - I(ifn) of the model's core for DC gate and LO differentials, as the Verilog-A writes it."""
    vp, vn = gate_differential / 2, -gate_differential / 2
    sides = []
    for side, pair, v in (("p", "12", vp), ("n", "34", vn)):
        bias = blocks[f"quad_{side}_a"]
        current = bias + (blocks[f"tc_g1_{side}_s"] * v + blocks[f"tc_g2_{side}_a_per_v2"] * v ** 2
                          + blocks[f"tc_g3_{side}_a_per_v3"] * v ** 3)
        vk = vk_law(current / bias, blocks[f"quad_vk_{pair}_v"], blocks["quad_vk_sub_v"], blocks["quad_vk_power"])
        sides.append(current * np.tanh((lo_differential - blocks[f"quad_offset_{pair}_v"]) / vk))
    return -sides[0] + sides[1]


def lo_waveform(blocks, points=2048):
    phase = 2 * np.pi * np.arange(points) / points
    return phase, (blocks["lo_diff_1_v"] * np.cos(phase)
                   + blocks["lo_diff_3_v"] * np.cos(3 * phase + np.radians(blocks["lo_diff_3_deg"])))


def conversion_terms(levels, first, third, blocks):
    """LO-cycle fundamentals of a core's first- and third-order gate coefficients, given at LO levels."""
    from scipy.interpolate import CubicSpline
    order = np.argsort(levels)
    phase, differential = lo_waveform(blocks)
    if differential.min() < levels[order][0] or differential.max() > levels[order][-1]:
        raise BenchError("the LO swing leaves the levels that the core's coefficients cover")
    terms = []
    for values in (first, third):
        spline = CubicSpline(np.asarray(levels)[order], np.asarray(values)[order])
        terms.append(2 * np.mean(spline(differential) * np.cos(phase)))
    return terms


# AGREEMENT

def agreement(model_db, transistor_db, name="gain_error"):
    """Signoff reads a lone maximum in dB by its sign, so the magnitude is the figure."""
    difference = model_db - transistor_db
    return {f"{name}_db": abs(difference), f"{name}_signed_db": difference}


# HAND ANALYSIS

def bandpass(gain_peak, f0, q, frequency):
    return gain_peak / (1 + 1j * q * (frequency / f0 - f0 / frequency))


def switching_fundamental(blocks, vk, offset=0.0, beta=0.0, points=4096):
    """Fundamental amplitude over one LO period of the split of a small change of the side current,
    tanh(u) - beta u sech(u)^2 with u = (v_d - offset) / Vk."""
    phase, diff = lo_waveform(blocks, points)
    u = (diff - offset) / vk
    switching = np.tanh(u) - beta * u / np.cosh(u) ** 2
    return abs(2 * np.mean(switching * np.exp(-1j * phase)))


def small_signal_gain_db(blocks, rf_frequency, if_frequency):
    """Conversion gain over the available voltage, from the card alone, balanced sides."""
    front = (blocks["input_gain"] * abs(bandpass(1, blocks["input_f0_hz"], blocks["input_q"], rf_frequency))
             * abs(bandpass(blocks["lna_gain"], blocks["lna_f0_hz"], blocks["lna_q"], rf_frequency))
             * abs(bandpass(blocks["balun_gain"], blocks["balun_f0_hz"], blocks["balun_q"], rf_frequency)))
    omega = 2 * np.pi * rf_frequency
    divider = abs(blocks["source_g_p_s"] / (blocks["source_g_p_s"] + 1j * omega * blocks["source_c_p_f"]))
    switching = switching_fundamental(blocks, blocks["quad_vk_12_v"], beta=vk_slope(blocks, "12"))
    load = blocks["load_p_ohm"]
    pole = abs(1 / (1 + 2j * np.pi * if_frequency * load * (OUTPUT_LOAD + blocks["out_c_p_f"])))
    # front is the gates' differential over the EMF, and each side carries half of it
    return 20 * np.log10(front * blocks["tc_g1_p_s"] * divider * switching * load * pole)


# FIGURES

TONE_LOW = 1.0e6
TONE_HIGH = 1.2e6
RECORD = 5e-6
IIP3_LEVELS = (-56.0, -50.0)
SLOPE_TOLERANCE = 0.5


def tone_run(decks, name, offsets, power_dbm, record=RECORD):
    """Levels in volts at the IF of each product of tones at LO plus the offsets."""
    stop = SETTLE + record
    time, output = decks.run(name, [(LO_FREQUENCY + offset, power_dbm) for offset in offsets],
                             stop, start=SETTLE - 1e-9)
    return time, output, stop


def level_db(time, output, frequency, start, stop):
    amplitude = abs(gain.tone_phasor(time, output, frequency, start, stop))
    if amplitude <= 0:
        raise gain.MeasurementError(f"no tone at {frequency:.6g} Hz")
    return 20 * np.log10(amplitude)


def two_tone(decks, name, power_dbm, low=TONE_LOW, high=TONE_HIGH, record=RECORD):
    """Fundamental, IM2 and IM3 in dBV at the differential output."""
    time, output, stop = tone_run(decks, name, (low, high), power_dbm, record)
    start = stop - record
    levels = {
        "fundamental": (level_db(time, output, low, start, stop) + level_db(time, output, high, start, stop)) / 2,
        "im2": level_db(time, output, high - low, start, stop),
        "im3": max(level_db(time, output, 2 * low - high, start, stop),
                   level_db(time, output, 2 * high - low, start, stop)),
    }
    return levels


def third_order(time, signal, low, high, start, stop):
    """Mean fundamental and the larger IM3 product in dBV of two tones at low and high."""
    fundamental = (level_db(time, signal, low, start, stop) + level_db(time, signal, high, start, stop)) / 2
    im3 = max(level_db(time, signal, 2 * low - high, start, stop), level_db(time, signal, 2 * high - low, start, stop))
    return {"fundamental": fundamental, "im3": im3}


def two_tone_gates(decks, name, power_dbm, low=TONE_LOW, high=TONE_HIGH, record=RECORD):
    """Fundamental and IM3 in dBV at the differential output and, at RF, at the transconductor gates."""
    stop = SETTLE + record
    start = stop - record
    time, vectors = decks.run_vectors(name, [(LO_FREQUENCY + offset, power_dbm) for offset in (low, high)],
                                      stop, start=SETTLE - 1e-9, probes=(GATES,))
    output = vectors["v(ifp)"] - vectors["v(ifn)"]
    return {"output": third_order(time, output, low, high, start, stop),
            "gates": third_order(time, vectors[GATES], LO_FREQUENCY + low, LO_FREQUENCY + high, start, stop)}


def intercept(levels, power_dbm, order):
    product = levels["im3" if order == 3 else "im2"]
    return power_dbm + (levels["fundamental"] - product) / (order - 1)


def intercept_pair(decks, order, levels_dbm, low=TONE_LOW, high=TONE_HIGH, record=RECORD):
    """Intercept at the higher of two levels, and the product's rise in dB per dB between them."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(two_tone, decks, f"im{order}_{index}", power, low, high, record)
                for index, power in enumerate(levels_dbm)]
        first, second = (job.result() for job in jobs)
    key = "im3" if order == 3 else "im2"
    slope = (second[key] - first[key]) / (levels_dbm[1] - levels_dbm[0])
    return {"intercept_dbm": intercept(second, levels_dbm[1], order),
            "intercept_low_dbm": intercept(first, levels_dbm[0], order),
            "slope": slope, "gain_db": second["fundamental"] - 20 * np.log10(gain.available_amplitude(levels_dbm[1]))}


# COMPRESSION

COMPRESSION_OFFSET = 1.0e6
COMPRESSION_LEVELS = tuple(np.arange(-45.0, -7.5, 1.0))
COMPRESSION_PROBE = 12         # the level after the first, -33 dBm, from which the point is predicted
COMPRESSION_STRIDE = 4         # levels stepped where the gain has fallen too little to predict from
COMPRESSION_WORKERS = 2


def one_tone_gain(decks, name, offset, power_dbm, settle=SETTLE, periods=1):
    """Conversion gain in dB of one tone at LO plus the offset, over whole IF periods after settling."""
    window = periods / offset
    stop = settle + window
    time, output = decks.run(name, [(LO_FREQUENCY + offset, power_dbm)], stop, start=settle - 1e-9)
    return level_db(time, output, offset, settle, stop) - 20 * np.log10(gain.available_amplitude(power_dbm))


def one_db_point(levels, gains, reference):
    """Input level at which the gain falls 1 dB under the reference, interpolated in dB."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    drop = reference - gains
    above = np.nonzero(drop >= 1.0)[0]
    if len(above) == 0:
        raise gain.MeasurementError(f"the gain falls only {drop.max():.2f} dB up to {levels.max():.1f} dBm")
    index = above[0]
    if index == 0:
        raise gain.MeasurementError(f"the gain is already {drop[0]:.2f} dB down at {levels[0]:.1f} dBm")
    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return levels[index - 1] + share * (levels[index] - levels[index - 1])


def next_levels(levels, gains, stride=COMPRESSION_STRIDE):
    """Indices of the levels to run next toward the two that bracket the 1 dB point, none once it is bracketed.

    gains maps the indices run so far to their gains, and index 0 is the reference. The point is
    predicted on the drop in dB, interpolated in log between the highest level within 1 dB and the
    first past it, or carried on from the two highest within 1 dB. One level alone is carried on as a
    cubic law's drop, which rises as the input power.
    """
    drop = {index: gains[0] - gain for index, gain in gains.items()}
    fallen = [index for index in sorted(drop) if drop[index] >= 1.0]
    ceiling = fallen[0] if fallen else len(levels)
    if fallen and fallen[0] - 1 in drop:
        return []
    held = [index for index in sorted(drop) if index < ceiling and drop[index] > 0.01]
    top = max(index for index in drop if index < ceiling)
    if top == len(levels) - 1:
        return []
    if fallen and held:
        low, high = held[-1], fallen[0]
        share = -np.log10(drop[low]) / (np.log10(drop[high]) - np.log10(drop[low]))
        target = levels[low] + share * (levels[high] - levels[low])
    elif fallen:
        target = levels[fallen[0]] - 1
    elif len(held) >= 2 and drop[held[-1]] > drop[held[-2]]:
        rise = (np.log10(drop[held[-1]]) - np.log10(drop[held[-2]])) / (levels[held[-1]] - levels[held[-2]])
        target = levels[held[-1]] - np.log10(drop[held[-1]]) / rise
    elif held:
        target = levels[held[-1]] - 10 * np.log10(drop[held[-1]])
    else:
        target = levels[min(top + stride, len(levels) - 1)]
    ahead = int(np.ceil(target - levels[0] - 1e-9))
    chosen = [index for index in (ahead - 1, ahead) if top < index < ceiling and index not in drop]
    return chosen or [ceiling - 1 if fallen else top + 1]


def compression(decks, offset=COMPRESSION_OFFSET, levels=COMPRESSION_LEVELS, settle=SETTLE, periods=1):
    """Gains over rising levels until the gain is 1 dB under the first level's; returns the P1dB and the sweep.

    The sweep starts well under the specification's limit, so a compression point just above it is read.
    Only the levels that lead to the two 1 dB steps about the point are run, so it is read between the
    same two levels as on a sweep of every level.
    """
    from concurrent.futures import ThreadPoolExecutor
    gains = {}
    wanted = [0, min(COMPRESSION_PROBE, len(levels) - 1)]
    with ThreadPoolExecutor(max_workers=COMPRESSION_WORKERS) as pool:
        while wanted:
            jobs = [(index, pool.submit(one_tone_gain, decks, f"compression_{index}", offset, levels[index], settle,
                                        periods)) for index in wanted]
            gains.update({index: job.result() for index, job in jobs})
            wanted = next_levels(levels, gains)
    swept = sorted(gains)
    run_levels, run_gains = [levels[index] for index in swept], [gains[index] for index in swept]
    return {"p1db_dbm": one_db_point(run_levels, run_gains, gains[0]), "gain_db": gains[0],
            "levels": run_levels, "gains": run_gains}


def output_offset(decks, record=20 / LO_FREQUENCY):
    """Mean of v(ifp) - v(ifn) with the LO running and no RF."""
    stop = SETTLE + record
    time, output = decks.run("out_offset", [], stop, start=SETTLE - 1e-9)
    return gain.window_mean(time, output, SETTLE, stop, 1 / LO_FREQUENCY)


# CARD

def read_table(path):
    """Block parameters from the blocks bench's blocks.md."""
    values = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0] not in ("Name", "---"):
            try:
                values[cells[0]] = float(cells[1])
            except ValueError:
                raise BenchError(f"{path}: {cells[0]} has no number") from None
    if not values:
        raise BenchError(f"{path} holds no parameters")
    return values


SPECTRUM_DBM = -40.0
SPECTRUM_BINS = 16


def spectrum(decks, power_dbm=SPECTRUM_DBM, bins=SPECTRUM_BINS):
    """Differential output level in dBV at each multiple of the tone spacing, two tones at LO+1.0 and 1.2 MHz."""
    time, output, stop = tone_run(decks, "spectrum", (TONE_LOW, TONE_HIGH), power_dbm)
    start, spacing = stop - RECORD, TONE_HIGH - TONE_LOW
    rows = [(0.0, 20 * np.log10(abs(gain.window_mean(time, output, start, stop, 1 / spacing))))]
    rows += [(index * spacing, level_db(time, output, index * spacing, start, stop)) for index in range(1, bins)]
    return rows


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python -m capsiro.model")
    parser.add_argument("--blocks", required=True, help="blocks.md of a blocks bench run")
    parser.add_argument("--out", default="build/model", help="folder for the card and the compiled model")
    parser.add_argument("--spectrum", help="CSV for the model's two-tone output spectrum")
    arguments = parser.parse_args(argv)
    try:
        blocks = read_table(arguments.blocks)
        out = Path(arguments.out)
        osdi = compile_model(out)
        text = (f"* Capsiro model card, written by capsiro.model from {arguments.blocks}\n"
                f"* load {osdi.name} with 'osdi' in .spiceinit; the LO sources give the quad gates as measured\n"
                f"{card(blocks)}\n{lo_sources(blocks)}\n")
        (out / "capsiro_card.spice").write_text(text)
        if arguments.spectrum:
            rows = spectrum(ModelDecks(out / "spectrum", osdi, blocks))
            target = Path(arguments.spectrum)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text("frequency_hz,level_dbv\n" + "".join(f"{f:.6g},{level:.4f}\n" for f, level in rows))
            print(f"wrote {target}")
    except (BenchError, OSError, gain.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out / 'capsiro_card.spice'} and {osdi}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
