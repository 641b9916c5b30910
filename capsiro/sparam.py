import os
import sys
from pathlib import Path

import numpy as np

from capsiro.cputime import CostError, analysis_seconds
from capsiro.rawfile import RawFileError, read_raw
from capsiro.twoport import TwoPortError, delta, rollett_k, z_matrix, z_to_s

RAW_NAME = "sparam.raw"
DECK_LOG = "run.log"
S11_CSV = "s11.csv"
BAND_HZ = (2110e6, 2170e6)
STABILITY_HZ = (0.1e9, 10e9)

# Port 2 is the differential pair of transconductor gates, so it is referred to 100 ohm.
PORT_IMPEDANCES = (50.0, 100.0)


class SparamError(ValueError):
    pass


def _plot_with(plots, name):
    matches = [plot for plot in plots if name in plot.vectors]
    if len(matches) != 1:
        raise SparamError(f"{len(matches)} plots hold vector {name!r}, expected one")
    return matches[0]


def _vector(plot, name):
    if name not in plot.vectors:
        raise SparamError(f"plot {plot.name!r} has no vector {name!r}")
    values = np.asarray(plot.vectors[name], dtype=complex)
    if not np.all(np.isfinite(values)):
        raise SparamError(f"vector {name!r} holds NaN or infinite values")
    return values


def _frequency(plot):
    frequency = np.real(np.asarray(plot.vectors[plot.scale]))
    if plot.scale != "frequency" or len(frequency) < 2:
        raise SparamError(f"plot {plot.name!r} is not a frequency sweep")
    return frequency


def _inside(frequency, span):
    # Relative slack absorbs the rounding of the sweep's end points.
    low, high = span
    if frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise SparamError(
            f"sweep {frequency.min():.4g} to {frequency.max():.4g} Hz misses {low:.4g} to {high:.4g} Hz")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def worst_s11_db(frequency, s11):
    inside = _inside(np.asarray(frequency, dtype=float), BAND_HZ)
    return float(np.max(20 * np.log10(np.abs(np.asarray(s11)[inside]))))


def balance(frequency, positive, negative):
    """Worst amplitude imbalance (dB) and phase error from antiphase (degrees) of the balun's outputs in band."""
    inside = _inside(np.asarray(frequency, dtype=float), BAND_HZ)
    ratio = np.asarray(positive)[inside] / np.asarray(negative)[inside]
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise SparamError("a balun output is zero in band")
    imbalance = np.abs(20 * np.log10(np.abs(ratio)))
    phase_error = np.abs(180 - np.abs(np.degrees(np.angle(ratio))))
    return float(np.max(imbalance)), float(np.max(phase_error))


def stability(frequency, z11, z12, z21, z22):
    inside = _inside(np.asarray(frequency, dtype=float), STABILITY_HZ)
    s = z_to_s(z_matrix(z11, z12, z21, z22)[inside], PORT_IMPEDANCES)
    return float(np.min(rollett_k(s))), float(np.max(np.abs(delta(s))))


def figures(plots):
    band = _plot_with(plots, "s11")
    s11_db = worst_s11_db(_frequency(band), _vector(band, "s11"))
    imbalance_db, phase_error_deg = balance(_frequency(band), _vector(band, "balun_p"), _vector(band, "balun_n"))

    port1 = _plot_with(plots, "z11")
    port2 = _plot_with(plots, "z22")
    frequency = _frequency(port1)
    if not np.array_equal(frequency, _frequency(port2)):
        raise SparamError("the two injection sweeps use different frequencies")
    k_min, delta_max = stability(frequency, _vector(port1, "z11"), _vector(port2, "z12"),
                                 _vector(port1, "z21"), _vector(port2, "z22"))
    return {"s11_db": s11_db, "k_min": k_min, "delta_max": delta_max,
            "balun_imbalance_db": imbalance_db, "balun_phase_error_deg": phase_error_deg}


def write_s11(path, plots):
    """S11 from 1.5 to 3 GHz for the recorded curves; a raw file without that sweep writes none."""
    if not any("s11_wide" in plot.vectors for plot in plots):
        print(f"sparam: no s11_wide sweep, so {path.name} is not written", file=sys.stderr)
        return
    wide = _plot_with(plots, "s11_wide")
    frequency, s11 = _frequency(wide), _vector(wide, "s11_wide")
    lines = ["frequency_hz,s11_db"] + [f"{hertz:.6g},{20 * np.log10(abs(value)):.4f}"
                                       for hertz, value in zip(frequency, s11)]
    Path(path).write_text("\n".join(lines) + "\n")


# LOW-GAIN DECK
# benches/sparam_low.sp is written from benches/sparam.sp by python -m capsiro.sparam --low-gain-deck
# (make benches/sparam_low.sp), so the two decks differ only in the gain pin.

DECK = Path("benches") / "sparam.sp"
LOW_GAIN_DECK = Path("benches") / "sparam_low.sp"
HIGH_GAIN_LINE = "xdut rf lo iref vdd ifp ifn vdd 0 capsiro_i"
LOW_GAIN_LINE = "xdut rf lo iref 0 ifp ifn vdd 0 capsiro_i"


def low_gain_deck(text):
    lines = text.splitlines()
    if lines.count(HIGH_GAIN_LINE) != 1:
        raise SparamError(f"the deck holds {lines.count(HIGH_GAIN_LINE)} lines '{HIGH_GAIN_LINE}', not one")
    title = lines[0].replace("Capsiro S-parameters:", "Capsiro S-parameters with the gain pin at 0 V:", 1)
    if title == lines[0]:
        raise SparamError(f"the deck's title is not that of {DECK}: {lines[0]}")
    body = [LOW_GAIN_LINE if line == HIGH_GAIN_LINE else line for line in lines[1:]]
    note = [f"* Written by python -m capsiro.sparam --low-gain-deck from {DECK}; edit that deck, not this one.",
            "* The gain pin is held at 0 V, the low-gain state."]
    return "\n".join([title] + note + body) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--low-gain-deck"]:
        try:
            LOW_GAIN_DECK.write_text(low_gain_deck(DECK.read_text()))
        except (SparamError, OSError) as error:
            print(f"sparam: {error}", file=sys.stderr)
            return 1
        return 0
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plots = read_raw(folder / RAW_NAME)
        values = figures(plots)
        write_s11(folder / S11_CSV, plots)
        values["cpu_s"] = analysis_seconds((folder / DECK_LOG).read_text())
    except (RawFileError, SparamError, TwoPortError, CostError, OSError) as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
