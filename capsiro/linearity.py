import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from capsiro import chain, chainbench, cputime, gain, model, modelbench, twotone
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks, print_figures
from capsiro.netlist import NetlistError
from capsiro.rawfile import RawFileError, read_raw, vector

# TWO TONES
TONE_DBM = twotone.TONE_DBM
TONE_OFFSETS = (twotone.LOW_OFFSET, twotone.HIGH_OFFSET)
TWO_TONE_SETTLE = chainbench.SETTLE
TWO_TONE_RECORD = twotone.RECORD

# COMPRESSION
SMALL_SIGNAL_DBM = -45.0
COMPRESSION_DBM = (-30.0, -27.0, -24.0, -21.0)
COMPRESSION_OFFSET = 10e6
COMPRESSION_SETTLE = chainbench.SETTLE
COMPRESSION_WINDOW = chainbench.WINDOW
COMPRESSION_STEP = chainbench.STEP
COMPRESSION_DROP_DB = 1.0

WORKERS = 3
SIGNALS = ("v(ifp)", "v(ifn)", "v(xdut.rfp)", "v(xdut.rfn)", "v(xdut.lop)", "v(xdut.lon)")


class LinearityError(ValueError):
    pass


def level_tag(level_dbm):
    sign = "m" if level_dbm < 0 else "p"
    return f"{sign}{abs(level_dbm):g}".replace(".", "p")


def level_name(level_dbm):
    return f"gain_{level_tag(level_dbm)}_db"


FIGURES = ("gain_db", "iip3_dbm", "im3_dbc", "p1db_dbm") + tuple(level_name(level) for level in COMPRESSION_DBM)
GATE_FIGURES = ("gate_im3_dbc", "gate_iip3_dbm")


# ARITHMETIC

def p1db(levels_dbm, gains_db, drop_db=COMPRESSION_DROP_DB):
    """Input level where the gain is drop_db under the gain at the lowest level.

    Linear in dB between the two levels that bracket the drop.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise LinearityError(f"need two or more levels with one gain each, got {levels.shape} and {gains.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise LinearityError("levels or gains hold NaN or infinite values")

    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise LinearityError(f"levels {levels.tolist()} repeat")

    drop = gains[0] - gains
    for index in range(1, len(levels)):
        if drop[index - 1] < drop_db <= drop[index]:
            fraction = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
            return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
    raise LinearityError(f"gain falls at most {np.max(drop):.2f} dB from {levels[0]:g} to {levels[-1]:g} dBm, "
                         f"so no pair of levels brackets {drop_db:g} dB")


def gate_figures(levels, tone_dbm=TONE_DBM):
    """IM3 against the tones at the transconductor gates, and the input IIP3 that it alone gives."""
    im3_dbc = levels["im3"] - levels["fundamental"]
    return {"gate_im3_dbc": im3_dbc, "gate_iip3_dbm": tone_dbm - im3_dbc / 2}


def reference_figures(gains, intercepts):
    """Transistor figures from the gain at each level (dB by dBm) and the two-tone intercepts."""
    swept = sorted(gains)
    figures = {
        "gain_db": gains[SMALL_SIGNAL_DBM],
        "iip3_dbm": intercepts["iip3_dbm"],
        "im3_dbc": intercepts["im3_dbc"],
        "p1db_dbm": p1db(swept, [gains[level] for level in swept]),
    }
    figures.update({level_name(level): gains[level] for level in COMPRESSION_DBM})
    return figures


def compare(transistor, model):
    """IIP3 and P1dB of the model less those of the transistors, signed and as magnitudes."""
    result = {}
    for figure, prefix in (("iip3_dbm", "iip3"), ("p1db_dbm", "p1db")):
        values = []
        for side, figures in (("transistor", transistor), ("model", model)):
            value = float(figures.get(figure, np.nan))
            if not np.isfinite(value):
                raise LinearityError(f"{side} has no finite {figure}")
            values.append(value)
        signed = values[1] - values[0]
        result[f"{prefix}_difference_signed_db"] = signed
        result[f"{prefix}_difference_db"] = abs(signed)
    return result


# TRANSIENTS

def compression_gain(chain_decks, level_dbm):
    """Conversion gain in dB of one tone at LO + COMPRESSION_OFFSET, level_dbm available."""
    name = f"compress_{level_tag(level_dbm)}"
    emf = 2 * gain.available_amplitude(level_dbm)
    rf = f"vrf rfsrc 0 dc 0 sin(0 {emf:.6g} {LO_FREQUENCY + COMPRESSION_OFFSET:.10g})"
    start, stop = COMPRESSION_SETTLE, COMPRESSION_SETTLE + COMPRESSION_WINDOW
    control = (f"save {' '.join(SIGNALS)}\n"
               f"tran {COMPRESSION_STEP:.6g} {stop:.12g} {start - 1e-9:.12g} {COMPRESSION_STEP:.6g}\n"
               f"write {name}.raw")
    chain_decks.run(name, chain_decks.fixture(chain_decks.running_lo(), rf=rf), control)

    gain_db, phase = chain.measure(chain_decks.work / f"{name}.raw", level_dbm,
                                   (LO_FREQUENCY + COMPRESSION_OFFSET) / 1e6, LO_FREQUENCY / 1e6,
                                   start * 1e9, stop * 1e9)
    if gain.polarity_swapped(phase):
        raise BenchError(f"IF output at {level_dbm:g} dBm is {phase:.1f} degrees from the commutated gate signal")
    return gain_db


def run_pool(jobs):
    """Run every job at most WORKERS at a time; the first failure cancels the jobs not yet started."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        try:
            return {key: future.result() for key, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise


def transistor_two_tone(chain_decks):
    """The two-tone bench's run with the transconductor gates saved as well.

    Returns the output's product levels as the two-tone bench reads them, and the gates' third order.
    """
    emf = 2 * gain.available_amplitude(TONE_DBM)
    low, high = (LO_FREQUENCY + offset for offset in TONE_OFFSETS)
    rf = (f"vrf rfsrc rfsum dc 0 sin(0 {emf:.6g} {low:.10g})\n"
          f"vrf2 rfsum 0 dc 0 sin(0 {emf:.6g} {high:.10g})")
    start, stop = TWO_TONE_SETTLE, TWO_TONE_SETTLE + TWO_TONE_RECORD
    control = (f"option reltol={twotone.RELTOL}\nsave v(ifp) v(ifn) v(xdut.rfp) v(xdut.rfn)\n"
               f"tran {twotone.STEP:.6g} {stop:.12g} {start - 1e-9:.12g} {twotone.MAX_STEP:.6g}\n"
               "write linearity_twotone.raw")
    chain_decks.run("linearity_twotone", chain_decks.fixture(chain_decks.running_lo(), rf=rf), control)
    plot = read_raw(chain_decks.work / "linearity_twotone.raw")[0]
    time = np.real(vector(plot, plot.scale))
    output = np.real(vector(plot, "v(ifp)") - vector(plot, "v(ifn)"))
    gates = np.real(vector(plot, "v(xdut.rfp)") - vector(plot, "v(xdut.rfn)"))
    return twotone.tone_levels(time, output, start, stop), model.third_order(time, gates, low, high, start, stop)


TWO_TONE_NAMES = ("gain_db", "iip3_dbm", "im3_dbc", "gate_im3_dbc", "gate_iip3_dbm")


def two_tone_figures(chain_decks):
    levels, gates = transistor_two_tone(chain_decks)
    figures = twotone.intercepts(levels, TONE_DBM)
    figures.update(gate_figures(gates))
    return figures


LOW_GAIN_FIGURES = ("gain_low_db", "iip3_low_gain_dbm", "iip3_rise_db")


def transistor_reference(chain_decks):
    """Two tones in both gain states and the compression sweep on the transistor chain, one deck each."""
    low_decks = chain_decks.low_gain()
    jobs = {"twotone": lambda: two_tone_figures(chain_decks), "twotone_low": lambda: two_tone_figures(low_decks)}
    for level in (SMALL_SIGNAL_DBM,) + COMPRESSION_DBM:
        jobs[level] = lambda level=level: compression_gain(chain_decks, level)
    results = run_pool(jobs)

    two_tone, low = results.pop("twotone"), results.pop("twotone_low")
    figures = reference_figures(results, two_tone)
    figures.update({name: two_tone[name] for name in ("gate_im3_dbc", "gate_iip3_dbm")})
    # IIP3 in low gain less IIP3 in high gain, the same two tones on the same die
    figures.update(gain_low_db=low["gain_db"], iip3_low_gain_dbm=low["iip3_dbm"],
                   iip3_rise_db=low["iip3_dbm"] - two_tone["iip3_dbm"])
    return figures


def model_reference(decks):
    """The same two tones and compression levels on the model."""
    levels = model.two_tone_gates(decks, "linearity_twotone", TONE_DBM, low=TONE_OFFSETS[0], high=TONE_OFFSETS[1],
                                  record=TWO_TONE_RECORD)
    output = levels["output"]
    intercepts = {"iip3_dbm": model.intercept(output, TONE_DBM, 3), "im3_dbc": output["im3"] - output["fundamental"]}
    gains = {level: model.one_tone_gain(decks, f"linearity_{level_tag(level)}", COMPRESSION_OFFSET, level,
                                        periods=round(COMPRESSION_WINDOW * COMPRESSION_OFFSET))
             for level in (SMALL_SIGNAL_DBM,) + COMPRESSION_DBM}
    figures = reference_figures(gains, intercepts)
    figures.update(gate_figures(levels["gates"]))
    return figures


def main(argv=None):
    argparse.ArgumentParser(prog="python -m capsiro.linearity").parse_args(argv)
    chain_decks = ChainDecks.from_environment("linearity bench")

    # the model's sweeps and runs go beside the transistor transients
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            modelled_job = pool.submit(lambda: model_reference(modelbench.build(chain_decks)[1]))
            transistor = transistor_reference(chain_decks)
            modelled = modelled_job.result()
        differences = compare(transistor, modelled)
    except (BenchError, NetlistError, RawFileError, gain.MeasurementError, LinearityError, OSError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        return 1

    figures = dict(transistor)
    figures.update({f"model_{name}": value for name, value in modelled.items()})
    figures.update(differences)
    figures["gate_iip3_difference_signed_db"] = modelled["gate_iip3_dbm"] - transistor["gate_iip3_dbm"]
    shown = FIGURES + GATE_FIGURES
    names = (shown + tuple(f"model_{name}" for name in shown) + tuple(sorted(differences))
             + ("gate_iip3_difference_signed_db",) + LOW_GAIN_FIGURES)
    return print_figures(figures, names, "linearity bench")


if __name__ == "__main__":
    sys.exit(cputime.run(main))
