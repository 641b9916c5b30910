import resource
import sys
import time

import numpy as np

from capsiro import cputime, gain, model, modelbench, twotone
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks, print_figures
from capsiro.netlist import NetlistError
from capsiro.rawfile import RawFileError

FIGURES = ("iip2_dbm", "model_iip2_dbm", "iip2_difference_db", "iip2_difference_signed_db",
           "gain_db", "model_gain_db", "im2_over_floor_db", "model_im2_over_floor_db")
BENCH = "IIP2 agreement bench"


class AgreementError(ValueError):
    pass


def model_levels(decks, name="iip2_agreement"):
    """The two-tone bench's tones, settling and record on the model, read as that bench reads its output."""
    stop = twotone.SETTLE + twotone.RECORD
    tones = [(LO_FREQUENCY + offset, twotone.TONE_DBM) for offset in (twotone.LOW_OFFSET, twotone.HIGH_OFFSET)]
    time_points, output = decks.run(name, tones, stop, start=twotone.SETTLE - 1e-9)
    return twotone.tone_levels(time_points, output, twotone.SETTLE, stop)


def compare(transistor, modelled):
    """Both sides' intercepts and the model's IIP2 less the transistors'; a missing figure raises."""
    figures = {}
    for prefix, side, values in (("", "transistor", transistor), ("model_", "model", modelled)):
        for name in ("iip2_dbm", "gain_db", "im2_over_floor_db"):
            value = float(values.get(name, np.nan))
            if not np.isfinite(value):
                raise AgreementError(f"{side} has no finite {name}")
            figures[prefix + name] = value
    figures.update(model.agreement(figures["model_iip2_dbm"], figures["iip2_dbm"], "iip2_difference"))
    return figures


def report(transistor, modelled):
    """Print every figure, or none of them and return 1 when either side lacks one."""
    try:
        figures = compare(transistor, modelled)
    except AgreementError as error:
        print(f"{BENCH} failed: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, FIGURES, BENCH)


def measure(chain):
    """Transistors first, then the block sweeps and the model, so that no more than three ngspice runs
    are up at once (the sweeps take three)."""
    began = time.monotonic()
    transistor = twotone.intercepts(twotone.run(chain))
    _, decks = modelbench.build(chain, third_order=False)
    modelled = twotone.intercepts(model_levels(decks))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{BENCH} took {time.monotonic() - began:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of processor time",
          file=sys.stderr)
    return transistor, modelled


def main():
    chain = ChainDecks.from_environment(BENCH)
    try:
        transistor, modelled = measure(chain)
    except (BenchError, NetlistError, RawFileError, gain.MeasurementError, KeyError, OSError) as error:
        print(f"{BENCH} failed: {error}", file=sys.stderr)
        return 1
    return report(transistor, modelled)


if __name__ == "__main__":
    sys.exit(cputime.run(main))
