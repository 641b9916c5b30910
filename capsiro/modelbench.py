"""Model benches: the model built from block sweeps at the corner, run, and held to the transistors."""

import argparse
import sys

import numpy as np

from capsiro import blocks, chainbench, cputime, gain, mismatch, model
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks, print_figures
from capsiro.netlist import NetlistError
from capsiro.rawfile import RawFileError, read_raw, vector

GAIN_OFFSET = 10e6
GAIN_DBM = -45.0
IIP3_SLOPE = 3.0
IIP2_LEVELS = model.IIP3_LEVELS
IIP2_SLOPE = 2.0
OFFSET_PERIODS = 10
LONG_LEVELS = (-40.0, -30.0)
LONG_RECORD = 10e-6

FIGURES = {
    "gain": ("gain_error_db", "gain_error_signed_db", "model_gain_db", "chain_gain_db", "hand_gain_db"),
    "iip3": ("iip3_dbm", "iip3_low_dbm", "im3_slope", "model_gain_db"),
    "p1db": ("p1db_dbm", "model_gain_db"),
    "iip2_long": ("iip2_m40_dbm", "iip2_m30_dbm", "im2_m40_dbc", "im2_m30_dbc", "im2_slope",
                  "model_gain_db", "model_out_offset_mv", "quad_offset_12_mv", "quad_offset_34_mv",
                  "tc_imbalance_pct", "load_mismatch_pct"),
    "iip2": ("iip2_dbm", "iip2_low_dbm", "im2_slope", "model_out_offset_mv", "out_offset_mv",
             "quad_offset_12_mv", "quad_offset_34_mv", "tc_imbalance_pct", "load_mismatch_pct"),
}


def build(chain, third_order=True):
    parameters = blocks.measure(chain, third_order)
    work = chain.work / "model"
    osdi = model.compile_model(work)
    return parameters, model.ModelDecks(work, osdi, parameters)


# TRANSISTORS

def transistor_gain(chain, offset=GAIN_OFFSET, power_dbm=GAIN_DBM):
    """The chain bench's stimulus, step and window: one tone, one IF period measured after the settling."""
    emf = 2 * gain.available_amplitude(power_dbm)
    rf = f"vrf rfsrc 0 dc 0 sin(0 {emf:.6g} {LO_FREQUENCY + offset:.10g})"
    settle = chainbench.SETTLE
    stop = settle + chainbench.WINDOW
    step = chainbench.STEP
    control = (f"save v(ifp) v(ifn)\ntran {step:.6g} {stop:.12g} {settle - 1e-9:.12g} {step:.6g}\n"
               "write transistor_gain.raw")
    chain.run("transistor_gain", chain.fixture(chain.running_lo(), rf=rf), control)
    plot = read_raw(chain.work / "transistor_gain.raw")[0]
    time = np.real(vector(plot, plot.scale))
    output = np.real(vector(plot, "v(ifp)") - vector(plot, "v(ifn)"))
    return gain.conversion_gain_db(time, output, offset, power_dbm, settle, stop)


def slope_checked(result, expected, order):
    if abs(result["slope"] - expected) > model.SLOPE_TOLERANCE:
        raise gain.MeasurementError(f"IM{order} rises {result['slope']:.2f} dB per dB, "
                                    f"not {expected:.0f} within {model.SLOPE_TOLERANCE}")
    return result


# BENCHES

def bench_gain(chain):
    parameters, decks = build(chain)
    model_db = model.one_tone_gain(decks, "gain", GAIN_OFFSET, GAIN_DBM, periods=2)
    chain_db = transistor_gain(chain)
    figures = model.agreement(model_db, chain_db)
    figures.update(model_gain_db=model_db, chain_gain_db=chain_db,
                   hand_gain_db=model.small_signal_gain_db(parameters, LO_FREQUENCY + GAIN_OFFSET, GAIN_OFFSET))
    return figures


def bench_iip3(chain):
    _, decks = build(chain)
    result = slope_checked(model.intercept_pair(decks, 3, model.IIP3_LEVELS), IIP3_SLOPE, 3)
    return {"iip3_dbm": result["intercept_dbm"], "iip3_low_dbm": result["intercept_low_dbm"],
            "im3_slope": result["slope"], "model_gain_db": result["gain_db"]}


def bench_p1db(chain):
    _, decks = build(chain)
    result = model.compression(decks)
    return {"p1db_dbm": result["p1db_dbm"], "model_gain_db": result["gain_db"]}


def bench_iip2(chain):
    """At a seed the sweeps read that die's offsets, imbalance and loads from decks of the whole chain.

    The second-order products do not depend on the transconductor's a3, so the core map is not swept.
    """
    parameters, decks = build(chain, third_order=False)
    result = slope_checked(model.intercept_pair(decks, 2, IIP2_LEVELS), IIP2_SLOPE, 2)
    # ten LO periods, where the mismatch bench takes twenty, as the offset here is only set beside the model's
    chain_offset, _ = mismatch.output_offset(chain, periods=OFFSET_PERIODS)
    return {
        "iip2_dbm": result["intercept_dbm"], "iip2_low_dbm": result["intercept_low_dbm"],
        "im2_slope": result["slope"],
        "model_out_offset_mv": model.output_offset(decks) * 1e3, "out_offset_mv": chain_offset * 1e3,
        **mismatch_figures(parameters),
    }


def mismatch_figures(parameters):
    return {
        "quad_offset_12_mv": parameters["quad_offset_12_v"] * 1e3,
        "quad_offset_34_mv": parameters["quad_offset_34_v"] * 1e3,
        "tc_imbalance_pct": 100 * (parameters["tc_g1_p_s"] / parameters["tc_g1_n_s"] - 1),
        "load_mismatch_pct": 100 * (parameters["load_p_ohm"] / parameters["load_n_ohm"] - 1),
    }


def bench_iip2_long(chain):
    """Records longer than CI's: 10 us at two tone levels, the slope printed rather than held."""
    parameters, decks = build(chain)
    figures = mismatch_figures(parameters)
    products = {}
    for power in LONG_LEVELS:
        tag = f"m{abs(power):g}"
        products[power] = model.two_tone(decks, f"long_{tag}", power, record=LONG_RECORD)
        figures[f"iip2_{tag}_dbm"] = model.intercept(products[power], power, 2)
        figures[f"im2_{tag}_dbc"] = products[power]["im2"] - products[power]["fundamental"]
    low, high = LONG_LEVELS
    figures["im2_slope"] = (products[high]["im2"] - products[low]["im2"]) / (high - low)
    figures["model_gain_db"] = products[low]["fundamental"] - 20 * np.log10(gain.available_amplitude(low))
    figures["model_out_offset_mv"] = model.output_offset(decks) * 1e3
    return figures


BENCHES = {"gain": bench_gain, "iip3": bench_iip3, "p1db": bench_p1db, "iip2": bench_iip2,
           "iip2_long": bench_iip2_long}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m capsiro.modelbench")
    parser.add_argument("figure", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    chain = ChainDecks.from_environment(f"model {arguments.figure} bench")
    try:
        figures = BENCHES[arguments.figure](chain)
    except (BenchError, NetlistError, RawFileError, gain.MeasurementError, KeyError) as error:
        print(f"model {arguments.figure} bench failed: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, FIGURES[arguments.figure], f"model {arguments.figure} bench")


if __name__ == "__main__":
    sys.exit(cputime.run(main))
