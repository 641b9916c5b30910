import sys

import numpy as np

from capsiro import cputime, gain
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks, print_figures
from capsiro.rawfile import RawFileError, read_raw, vector

FIGURES = ("gain_db", "im2_dbc", "iip2_dbm", "im2_sum_dbc", "im3_dbc", "iip3_dbm", "im2_over_floor_db")

TONE_DBM = -45.0
LOW_OFFSET = 10e6
HIGH_OFFSET = 12e6
SETTLE = 200e-9
RECORD = 500e-9                # one period of the 2 MHz difference, so every product sits on a bin
STEP = 10e-12
MAX_STEP = 5e-12               # at 10 ps the fourth-order bins rose from -115 to -97 dBc in one trial
RELTOL = 1e-4
# Fourth-order bins (2 f2 - 2 f1 and 3 f1 - f2), balanced like the IM2 and far under it,
# so they show the numerical floor under the IM2 bin. 6 and 16 MHz hold the fifth order.
FLOOR_OFFSETS = (4e6, 18e6)


def products():
    low, high = LOW_OFFSET, HIGH_OFFSET
    return {"low": low, "high": high, "im2": high - low, "im2_sum": high + low,
            "im3_low": 2 * low - high, "im3_high": 2 * high - low}


def tone_levels(time, output, start, stop):
    """Amplitude in volts of each product and of the floor bins on the differential output."""
    frequencies = dict(products())
    frequencies.update({f"floor_{int(f / 1e6)}": f for f in FLOOR_OFFSETS})
    return {name: abs(gain.tone_phasor(time, output, frequency, start, stop))
            for name, frequency in frequencies.items()}


def intercepts(levels, tone_dbm=TONE_DBM):
    """Gain, IM2 and IM3 against the tones, and the intercepts referred to the available power a tone."""
    def db(name):
        if levels[name] <= 0:
            raise gain.MeasurementError(f"no {name} product in the window")
        return 20 * np.log10(levels[name])

    fundamental = (db("low") + db("high")) / 2
    im2_dbc = db("im2") - fundamental
    im3_dbc = max(db("im3_low"), db("im3_high")) - fundamental
    floor = max(db(name) for name in levels if name.startswith("floor_"))
    return {
        "gain_db": fundamental - 20 * np.log10(gain.available_amplitude(tone_dbm)),
        "im2_dbc": im2_dbc,
        "iip2_dbm": tone_dbm - im2_dbc,
        "im2_sum_dbc": db("im2_sum") - fundamental,
        "im3_dbc": im3_dbc,
        "iip3_dbm": tone_dbm - im3_dbc / 2,
        "im2_over_floor_db": db("im2") - floor,
    }


def run(chain):
    emf = 2 * gain.available_amplitude(TONE_DBM)
    rf = (f"vrf rfsrc rfsum dc 0 sin(0 {emf:.6g} {LO_FREQUENCY + LOW_OFFSET:.10g})\n"
          f"vrf2 rfsum 0 dc 0 sin(0 {emf:.6g} {LO_FREQUENCY + HIGH_OFFSET:.10g})")
    stop = SETTLE + RECORD
    # The record keeps ngspice's own time points, which tone_phasor integrates exactly.
    control = (f"option reltol={RELTOL}\nsave v(ifp) v(ifn)\n"
               f"tran {STEP:.6g} {stop:.12g} {SETTLE - 1e-9:.12g} {MAX_STEP:.6g}\nwrite twotone.raw")
    chain.run("twotone", chain.fixture(chain.running_lo(), rf=rf), control)
    plot = read_raw(chain.work / "twotone.raw")[0]
    time = np.real(vector(plot, plot.scale))
    output = np.real(vector(plot, "v(ifp)") - vector(plot, "v(ifn)"))
    return tone_levels(time, output, SETTLE, stop)


def main():
    chain = ChainDecks.from_environment("two-tone bench")

    try:
        figures = intercepts(run(chain))
    except (BenchError, RawFileError, gain.MeasurementError) as error:
        print(f"two-tone bench failed: {error}", file=sys.stderr)
        return 1

    return print_figures(figures, FIGURES, "two-tone bench")


if __name__ == "__main__":
    sys.exit(cputime.run(main))
