import re
import sys

import numpy as np

from capsiro import cputime, gain
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks, print_figures
from capsiro.netlist import NetlistError, mixer_groups, subcircuits
from capsiro.rawfile import RawFileError, read_raw, vector

PIN_OVERDRIVE = 0.8
COARSE_STEP = 10e-3            # the limiting LO buffer crosses the quad over about 20 mV of pin
FINE_SPAN = 60e-3
FINE_STEP = 0.5e-3
KNOWN_OFFSET = 5e-3
SETTLE = 10e-9
AVERAGE_PERIODS = 20

FIGURES = ("offset_q12_mv", "offset_q34_mv", "tc_imbalance_pct", "tc_degenerated_imbalance_pct",
           "tc_current_imbalance_pct", "degeneration_mismatch_pct", "load_mismatch_pct", "load_ohm",
           "out_offset_mv", "out_offset_drift_mv", "known_offset_shift_mv", "known_offset_error_pct")

MIXER_INSTANCE = "xdut.xmix"
LOAD, LOAD_INSTANCE = "mixer_load", "xdut.xload"
PAIRS = {"q12": ("q1", "q2"), "q34": ("q3", "q4")}
TRANSCONDUCTOR = ("tcp", "tcn")

# The offset decks tie the outputs by a bench source, so that q1 and q2 (q3 and q4) see one drain
# voltage. Otherwise the other pair's imbalance moves the crossing through the drain conductance.
TIE = "vtie ifp ifn 0"


def echoed(log, tag, names):
    """Values echoed as 'tag name value', every name required."""
    found = {m.group(1): float(m.group(2))
             for m in re.finditer(rf"^{tag} (\S+) (\S+)\s*$", log, re.MULTILINE)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{tag} values missing: {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in names):
        raise BenchError(f"{tag} values are not finite")
    return found


# ARITHMETIC

def equal_current_point(differential, current_a, current_b, near=0.0):
    """Gate differential at which the two currents are equal, by linear interpolation.

    Of the sign changes of a - b the one nearest the given differential is taken.
    """
    differential = np.asarray(differential, dtype=float)
    difference = np.asarray(current_a, dtype=float) - np.asarray(current_b, dtype=float)
    changes = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    if len(changes) == 0:
        raise BenchError("the pair's drain currents never cross in the sweep")
    index = changes[np.argmin(np.abs(differential[changes] - near))]
    low, high = difference[index], difference[index + 1]
    share = low / (low - high)
    return differential[index] + share * (differential[index + 1] - differential[index])


def known_offset_error_pct(offset, shifted, known=KNOWN_OFFSET):
    return 100 * abs((shifted - offset) / known - 1)


def degenerated(gm, gmbs, resistance):
    """Side transconductance from the gate with its source resistance."""
    return gm / (1 + (gm + gmbs) * resistance)


def ratio_pct(first, second):
    return 100 * (first / second - 1)


# STEPS

def id_vector(path):
    return f"@m.{path}[id]"


def fingers(elements, net):
    """Device paths with the sign of their current through the net.

    Extraction may swap a finger's drain and source, but ngspice gives [id] in the conducting
    direction either way (checked in .op on a swapped nfet_01v8_lvt), so every sign is +1.
    """
    signed = []
    for element in elements:
        drain, _, source, _ = element.terminals
        if net not in (drain, source):
            raise BenchError(f"{element.name} has no channel terminal on {net}")
        signed.append((element.path(MIXER_INSTANCE), 1))
    return signed


def sweep(chain, name, start, stop, step, quad, before=""):
    """DC sweep of the held LO pin with the quad currents, outputs tied."""
    saves = ["v(xdut.lop)", "v(xdut.lon)"] + [id_vector(p) for signed in quad.values() for p, _ in signed]
    control = (f"{before}save {' '.join(saves)}\n"
               f"dc vlo {start:.6f} {stop:.6f} {step:.6g}\nwrite {name}.raw")
    chain.run(name, chain.fixture(chain.held_lo(start), extra=TIE), control)
    return read_sweep(chain.work / f"{name}.raw", quad)


def read_sweep(path, quad):
    plot = read_raw(path)[0]
    level = np.real(vector(plot, plot.scale))
    differential = np.real(vector(plot, "v(xdut.lop)") - vector(plot, "v(xdut.lon)"))
    currents = {name: sum(sign * np.real(vector(plot, f"i({id_vector(p)})")) for p, sign in signed)
                for name, signed in quad.items()}
    return level, differential, currents


def pair_offsets(differential, currents, near=0.0):
    return {pair: equal_current_point(differential, currents[a], currents[b], near)
            for pair, (a, b) in PAIRS.items()}


def crossing_levels(sweep_result):
    """Pin levels at which each pair's currents are equal, from the coarse sweep."""
    level, differential, currents = sweep_result
    levels = []
    for a, b in PAIRS.values():
        near = level[np.argmin(np.abs(differential))]
        levels.append(equal_current_point(level, currents[a], currents[b], near=near))
    return levels


def operating_point(chain, level, groups, load_paths):
    """Transconductor gm, gmbs and current a side, degeneration voltage and load resistances."""
    lines = [f"alter vlo dc = {level:.6f}", "op"]
    for side, degeneration in zip(TRANSCONDUCTOR, ("degp", "degn")):
        signed = fingers(groups[side], degeneration)
        for quantity in ("gm", "gmbs", "id"):
            terms = [f"{sign} * @m.{p}[id]" if quantity == "id" else f"abs(@m.{p}[{quantity}])"
                     for p, sign in signed]
            lines.append(f"let {side}_{quantity} = " + " + ".join(terms))
            lines.append(f"echo op {side}_{quantity} $&{side}_{quantity}")
    lines.append("echo op degp $&v(xdut.xmix.degp)")
    lines.append("echo op degn $&v(xdut.xmix.degn)")
    for output, current in load_paths.items():
        lines.append(f"let load_{output} = (v(vdd) - v({output})) / abs({current})")
        lines.append(f"echo op load_{output} $&load_{output}")
    log = chain.run("operating_point", chain.fixture(chain.held_lo(level), extra=TIE), "\n".join(lines))
    names = [f"{s}_{q}" for s in TRANSCONDUCTOR for q in ("gm", "gmbs", "id")]
    names += ["degp", "degn"] + [f"load_{o}" for o in load_paths]
    return echoed(log, "op", names)


def load_currents(cells):
    """Current vector of each load resistor, by the output net it sits on."""
    if LOAD not in cells:
        raise BenchError(f"{LOAD} is not in the netlist")
    currents = {}
    for output in ("ifp", "ifn"):
        resistors = [e for e in cells[LOAD] if e.is_resistor and not e.is_capacitor and output in e.nodes[:2]]
        if len(resistors) != 1:
            raise BenchError(f"found {len(resistors)} load resistors on {output}, expected 1")
        resistor = resistors[0]
        inner = "rbody" if resistor.model.endswith("res_high_po") else f"r{resistor.model}"
        currents[output] = f"@r.{resistor.path(LOAD_INSTANCE)}.{inner}[i]"
    return currents


def output_offset(chain, periods=AVERAGE_PERIODS):
    """v(ifp) - v(ifn) averaged over whole LO periods with the LO running and no RF.

    A millivolt offset on outputs near 1.3 V is under the default reltol, so the run is tight.
    """
    stop = SETTLE + periods / LO_FREQUENCY
    control = (f"option reltol=1e-5 chgtol=1e-18\ntran 0.5p {stop:.12g} 0 2p\n"
               "write out_offset.raw v(ifp) v(ifn)")
    chain.run("out_offset", chain.fixture(chain.running_lo()), control)
    plot = read_raw(chain.work / "out_offset.raw")[0]
    time = np.real(vector(plot, plot.scale))
    output = np.real(vector(plot, "v(ifp)") - vector(plot, "v(ifn)"))
    period = 1 / LO_FREQUENCY
    middle = SETTLE + (periods // 2) * period
    whole = gain.window_mean(time, output, SETTLE, stop, period)
    early = gain.window_mean(time, output, SETTLE, middle, period)
    late = gain.window_mean(time, output, middle, stop, period)
    return whole, late - early


def main():
    chain = ChainDecks.from_environment("mismatch bench")

    try:
        cells = subcircuits(chain.netlist)
        groups = mixer_groups(cells)
        quad = {name: fingers(groups[name], net)
                for name, net in (("q1", "sp"), ("q2", "sp"), ("q3", "sn"), ("q4", "sn"))}
        loads = load_currents(cells)

        # crossing region
        coarse = sweep(chain, "coarse", 0.0, chain.vdd + PIN_OVERDRIVE, COARSE_STEP, quad)
        levels = crossing_levels(coarse)
        start, stop = min(levels) - FINE_SPAN, max(levels) + FINE_SPAN

        # offsets, then q1 shifted by the known offset on every finger
        # The held pin leaves the transconductor and injection at their bias, so each pair
        # carries its own starved current at its crossing.
        _, differential, currents = sweep(chain, "fine", start, stop, FINE_STEP, quad)
        offsets = pair_offsets(differential, currents)
        shift = "".join(f"let delvto_{index} = @m.{path}[delvto]\n"
                        f"alter @m.{path}[delvto] = delvto_{index} + {KNOWN_OFFSET}\n"
                        for index, (path, _) in enumerate(quad["q1"]))
        _, differential, currents = sweep(chain, "known", start, stop, FINE_STEP, quad, before=shift)
        shifted = pair_offsets(differential, currents, near=offsets["q12"])["q12"]

        point = operating_point(chain, levels[0], groups, loads)
        offset, drift = output_offset(chain)
    except (BenchError, NetlistError, RawFileError, gain.MeasurementError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    resistance = {side: point[deg] / point[f"{side}_id"] for side, deg in zip(TRANSCONDUCTOR, ("degp", "degn"))}
    effective = {side: degenerated(point[f"{side}_gm"], point[f"{side}_gmbs"], resistance[side])
                 for side in TRANSCONDUCTOR}

    # FIGURES
    # tc_imbalance_pct is the ratio of the summed device gm of the two sides at the operating
    # point; the degenerated figure adds each side's gmbs and its source resistance from .op.
    figures = {
        "offset_q12_mv": offsets["q12"] * 1e3,
        "offset_q34_mv": offsets["q34"] * 1e3,
        "tc_imbalance_pct": ratio_pct(point["tcp_gm"], point["tcn_gm"]),
        "tc_degenerated_imbalance_pct": ratio_pct(effective["tcp"], effective["tcn"]),
        "tc_current_imbalance_pct": ratio_pct(point["tcp_id"], point["tcn_id"]),
        "degeneration_mismatch_pct": ratio_pct(resistance["tcp"], resistance["tcn"]),
        "load_mismatch_pct": ratio_pct(point["load_ifp"], point["load_ifn"]),
        "load_ohm": (point["load_ifp"] + point["load_ifn"]) / 2,
        "out_offset_mv": offset * 1e3,
        "out_offset_drift_mv": drift * 1e3,
        "known_offset_shift_mv": (shifted - offsets["q12"]) * 1e3,
        "known_offset_error_pct": known_offset_error_pct(offsets["q12"], shifted),
    }
    return print_figures(figures, FIGURES, "mismatch bench")


if __name__ == "__main__":
    sys.exit(cputime.run(main))
