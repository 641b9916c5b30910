"""Chain bench of the I channel: gain, power, the gain step, the LO drive and the mixer core's operating figures."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from capsiro import chain, cputime, gain, netlist, ngspicelog, simulator
from capsiro.chaindeck import print_figures
from capsiro.rawfile import RawFileError, find_plot, read_raw, vector

CORE = "xdut.xmix"
TOP = Path("circuits") / "capsiro_i.spice"
RAW_NAME = "chain.raw"
NODE_RAW = "source_node.raw"
LO_POWER_DBM = 0.0
LO_LOW_DBM, LO_HIGH_DBM = -5.0, 5.0
STEP = 10e-12
# From .op the IF gain read over 20 to 120 ns is within 0.0001 dB of that over 200 to 400 ns (tt,
# runs/run_cost.md), so the gain window is one IF period after 40 ns.
SETTLE = chain.WINDOW_START_NS / 1e9
WINDOW = (chain.WINDOW_STOP_NS - chain.WINDOW_START_NS) / 1e9
# The operating figures read no IF tone, only some 60 LO periods after the same settling.
OPERATING_SETTLE = 20e-9
OPERATING_WINDOW = 30e-9
WORKERS = 2
OPERATING_FIGURES = ("power_mw", "quad_ma", "quad_low_ma", "quad_high_ma", "follow_margin", "tc_sat_margin_v",
           "inj_sat_margin_v", "cas_sat_margin_v", "sink_sat_margin_v", "quad_vds_min_v", "tc_ma", "inj_ma", "lo_swing_v",
           "out_cm_v", "c_node_ff")
FIGURES = OPERATING_FIGURES + ("gain_db", "if_phase_deg")


class BenchError(RuntimeError):
    pass


def parameter(element, name):
    return f"@m.{element.path(CORE)}[{name}]"


def node(net):
    return f"v({CORE}.{net})"


# SOURCE NODE

def source_node_terms(groups, net):
    """Capacitances on a quad source net from .op, as ngspice expressions.

    The transconductor and cascode junctions on the net, and the junction and gate-source
    capacitance of each quad finger whose channel ends there. ngspice gives capbd and capbs by
    the netlist's terminals but cgs by the conducting direction, so a finger that extraction
    wrote with drain and source swapped still reads cgs on the source node.
    """
    transconductor, cascode = ("tcp", "casp") if net == "sp" else ("tcn", "casn")
    terms = [parameter(element, netlist.junction(element, net))
             for name in (transconductor, cascode) for element in groups[name]]
    for name in netlist.QUADS:
        for element in groups[name]:
            if net in netlist.channel(element):
                terms.append(parameter(element, netlist.junction(element, net)))
                terms.append(f"abs({parameter(element, 'cgs')})")
    return terms


# DECK

def stimulus(rf_dbm=chain.RF_POWER_DBM, lo_dbm=LO_POWER_DBM, gain_pin="{vdd}"):
    """Supplies, the RF and LO sources with their EMF from the available power, and the baseband load."""
    rf_emf = 2 * gain.available_amplitude(rf_dbm)
    lo_emf = 2 * gain.available_amplitude(lo_dbm)
    return [
        "vdd vdd 0 {vdd}",
        "vref vref 0 {vdd}",
        "iref vref iref 50u",
        f"vgain gain 0 {gain_pin}",
        f"vrf rfsrc 0 dc 0 sin(0 {rf_emf:.6g} {chain.RF_MHZ:g}meg)",
        "rrf rfsrc rf 50",
        "* bench DC block on the LO",
        f"vlo losrc 0 dc 0 sin(0 {lo_emf:.6g} {chain.LO_MHZ:g}meg)",
        "rlo losrc lob 50",
        "clo lob lo 10p",
        "cifp ifp 0 1p",
        "cifn ifn 0 1p",
        "xdut rf lo iref gain ifp ifn vdd 0 capsiro_i",
        ".options interp",
    ]


def source_emf(text, name):
    """Amplitude of a sine source in a deck, so the figures can be held to the power they assume."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+dc\s+\S+\s+sin\(\s*\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no sine source {name} in the deck")
    return netlist.value(match.group(1))


def check_source(text, rf_dbm=chain.RF_POWER_DBM):
    expected = 2 * gain.available_amplitude(rf_dbm)
    found = source_emf(text, "vrf")
    if abs(found / expected - 1) > 1e-3:
        raise BenchError(f"the RF source's EMF is {found:.6g} V, not the {expected:.6g} V of {rf_dbm:g} dBm available")


def saves(groups, gain_window=True):
    rf = " v(xdut.rfp) v(xdut.rfn)" if gain_window else ""
    lines = [f".save v(ifp) v(ifn){rf} v(xdut.lop) v(xdut.lon) v(vdd)",
             ".save " + " ".join(node(net) for net in ("sp", "sn", "degp", "degn", "injp", "injn")),
             ".save i(vdd) i(vref)"]
    wanted = [(name, "id") for name in netlist.QUADS + ("injp", "injn")]
    wanted += [(name, "vdsat") for name in ("tcp", "tcn", "injp", "injn", "casp", "casn", "skp", "skn")]
    for name, quantity in wanted:
        lines += [f".save {parameter(element, quantity)}" for element in groups[name]]
    return lines


def deck(root, header, cells_path, groups, lo_dbm=LO_POWER_DBM, gain_pin="{vdd}", settle=SETTLE, window=WINDOW,
         gain_window=True):
    node_vectors, node_lines = {}, []
    for net in ("sp", "sn"):
        names = []
        for index, term in enumerate(source_node_terms(groups, net)):
            names.append(f"c_{net}_{index}")
            node_lines.append(f"let {names[-1]} = {term}")
        node_vectors[net] = names
    every = [name for names in node_vectors.values() for name in names]

    lines = ["* chain bench",
             f".include {header}",
             f".include {cells_path}",
             f".include {root / TOP}",
             *stimulus(lo_dbm=lo_dbm, gain_pin=gain_pin),
             *saves(groups, gain_window),
             ".control",
             "set num_threads=1",
             "op",
             *node_lines,
             f"write {NODE_RAW} {' '.join(every)}",
             f"tran {STEP:g} {settle + window:.6g} {settle - 1e-9:.6g} {STEP:g}",
             f"write {RAW_NAME}",
             "let slope_p = vecmax(-deriv(v(xdut.lop)))",
             "let slope_n = vecmax(-deriv(v(xdut.lon)))",
             "echo gate slopes $&slope_p $&slope_n",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", node_vectors


def simulate(work, text):
    check_source(text)
    path = work / "chain.sp"
    path.write_text(text)
    result = simulator.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "chain.log").write_text(log)
    if (result.returncode != 0 or ngspicelog.failure(log)
            or re.search(r"^\s*Warning: can't|no such vector|not found|could not find", log, re.MULTILINE | re.IGNORECASE)):
        raise BenchError(f"ngspice failed, see {work / 'chain.log'}")
    return log


# FIGURES

def trace(plot, name):
    # ngspice writes a saved device quantity as i(@m...[id]) or v(@m...[vdsat])
    if name.startswith("@"):
        wrapped = [f"{kind}({name})" for kind in "iv" if f"{kind}({name})" in plot.vectors]
        name = wrapped[0] if wrapped else name
    values = np.real(vector(plot, name))
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{name} holds NaN or infinite values")
    return values


def group_sum(settled, groups, name, quantity):
    return sum(settled(parameter(element, quantity)) for element in groups[name])


def least_margin(settled, groups, names, high, low):
    """Least over the fingers and the transient of v(high) - v(low) - |vdsat|, low None for ground."""
    margins = []
    for name, (high_net, low_net) in zip(names, zip(high, low)):
        headroom = settled(high_net) - (0 if low_net is None else settled(low_net))
        margins += [np.min(headroom - np.abs(settled(parameter(element, "vdsat")))) for element in groups[name]]
    return min(margins)


def gate_slope(log):
    """Steepest falling quad-gate slope, from ngspice's own deriv, which the follow margin's limit was set with."""
    match = re.search(r"^gate slopes (\S+) (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise BenchError("the transient did not echo the quad-gate slopes")
    try:
        slopes = [float(match.group(1)), float(match.group(2))]
    except ValueError:
        raise BenchError(f"quad-gate slopes are not numbers: {match.group(0)}") from None
    if not all(np.isfinite(slopes)) or max(slopes) <= 0:
        raise BenchError(f"quad-gate slopes are {slopes}")
    return max(slopes)


def figures(work, groups, node_vectors, wiring, slope, settle=SETTLE, window=WINDOW, gain_window=True):
    node_plot = read_raw(work / NODE_RAW)[0]
    capacitance = {net: sum(float(np.real(vector(node_plot, name))[0]) for name in names) + wiring[net]
                   for net, names in node_vectors.items()}
    c_node = max(capacitance.values())

    plot = find_plot(read_raw(work / RAW_NAME), "transient")
    time = trace(plot, plot.scale)
    # the window at the fixed step, less a few points
    inside = time >= settle
    least = int(round(window / STEP)) - 10
    if np.count_nonzero(inside) < least:
        raise BenchError(f"transient window holds {np.count_nonzero(inside)} points, fewer than {least}")

    def settled(name):
        return trace(plot, name)[inside]

    result = {}
    result["power_mw"] = -1000 * np.mean(settled("v(vdd)") * (settled("i(vdd)") + settled("i(vref)")))

    # QUAD CURRENT AND SOURCE NODE
    # [id] is positive in the conducting direction, also on a finger with drain and source swapped.
    result["inj_ma"] = np.mean(group_sum(settled, groups, "injp", "id") + group_sum(settled, groups, "injn", "id")) / 2 * 1e3
    quad_p = np.mean(group_sum(settled, groups, "q1", "id") + group_sum(settled, groups, "q2", "id")) * 1e3
    quad_n = np.mean(group_sum(settled, groups, "q3", "id") + group_sum(settled, groups, "q4", "id")) * 1e3
    result["quad_ma"] = (quad_p + quad_n) / 2
    result["quad_low_ma"], result["quad_high_ma"] = min(quad_p, quad_n), max(quad_p, quad_n)
    result["tc_ma"] = result["quad_ma"] + result["inj_ma"]

    result["c_node_ff"] = c_node * 1e15
    result["follow_margin"] = result["quad_low_ma"] * 1e-3 / (c_node * slope)

    result["tc_sat_margin_v"] = least_margin(settled, groups, ("tcp", "tcn"), (node("sp"), node("sn")),
                                             (node("degp"), node("degn")))
    result["inj_sat_margin_v"] = least_margin(settled, groups, ("injp", "injn"), ("v(vdd)", "v(vdd)"),
                                              (node("injp"), node("injn")))
    result["cas_sat_margin_v"] = least_margin(settled, groups, ("casp", "casn"), (node("injp"), node("injn")),
                                              (node("sp"), node("sn")))
    result["sink_sat_margin_v"] = least_margin(settled, groups, ("skp", "skn"), (node("degp"), node("degn")),
                                               (None, None))

    minima = []
    for name in netlist.QUADS:
        source = netlist.GROUP_NETS[name][1]
        drains = {netlist.across(element, source) for element in groups[name]}
        if len(drains) != 1:
            raise BenchError(f"{name} fingers reach {', '.join(sorted(drains))} from {source}")
        drain = drains.pop()
        drain_trace = settled(f"v({drain})" if drain in ("ifp", "ifn") else node(drain))
        minima.append(np.min(drain_trace - settled(node(source))))
    print("quad drain-source minima " + " ".join(f"{value:.6g}" for value in minima))
    result["quad_vds_min_v"] = min(minima)

    lo = settled("v(xdut.lop)") - settled("v(xdut.lon)")
    result["lo_swing_v"] = (np.max(lo) - np.min(lo)) / 2
    result["out_cm_v"] = np.mean(settled("v(ifp)") + settled("v(ifn)")) / 2
    if not gain_window:
        return result

    gain_db, phase = chain.measure(work / RAW_NAME, chain.RF_POWER_DBM, chain.RF_MHZ, chain.LO_MHZ,
                                   settle * 1e9, (settle + window) * 1e9)
    # A swapped output prints no figure, so that its gain cannot pass.
    if gain.polarity_swapped(phase):
        raise BenchError(f"IF output is {phase:.1f} degrees from the commutated gate signal, "
                         "so ifp and ifn or lop and lon are swapped")
    result["gain_db"], result["if_phase_deg"] = gain_db, phase
    return result


# RUNS
# One bench runs the nominal transient (0 dBm of LO, high gain) beside the low-gain and LO-drive
# transients of the same die, and prints their differences. The operating runs serve the seed rows.

GAIN_PINS = {"high": "{vdd}", "low": "0"}
VARIANTS = {"low_gain": (LO_POWER_DBM, "low"), "lo_low": (LO_LOW_DBM, "high"), "lo_high": (LO_HIGH_DBM, "high")}
VARIANT_FIGURES = ("gain_low_db", "gain_step_db", "power_low_gain_mw",
                   "gain_lo_low_db", "lo_low_difference_db", "lo_low_difference_signed_db", "lo_swing_lo_low_v",
                   "gain_lo_high_db", "lo_high_difference_db", "lo_high_difference_signed_db", "lo_swing_lo_high_v",
                   "follow_margin_lo_high")


class Setup:
    def __init__(self, root, work, header, source):
        self.root, self.work, self.header = root, work, header
        self.cells_path = netlist.unique_subcircuits(source, work / "netlist.spice")
        netlist.check_parsed(self.cells_path, netlist.MIXER)
        cells = netlist.subcircuits(self.cells_path)
        self.groups = netlist.mixer_groups(cells)
        self.wiring = {net: netlist.capacitance_on(cells, netlist.MIXER, net) for net in ("sp", "sn")}

    def run(self, folder, lo_dbm=LO_POWER_DBM, gain_pin="high", operating=False):
        settle, window = (OPERATING_SETTLE, OPERATING_WINDOW) if operating else (SETTLE, WINDOW)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        text, node_vectors = deck(self.root, self.header, self.cells_path, self.groups, lo_dbm, GAIN_PINS[gain_pin],
                                  settle, window, gain_window=not operating)
        log = simulate(folder, text)
        return figures(folder, self.groups, node_vectors, self.wiring, gate_slope(log), settle, window,
                       gain_window=not operating)


def variant_figures(nominal, variants):
    """The nominal figures with the gain step and the LO-drive differences against the nominal gain."""
    result = dict(nominal)
    low_gain = variants["low_gain"]
    result.update(gain_low_db=low_gain["gain_db"], gain_step_db=nominal["gain_db"] - low_gain["gain_db"],
                  power_low_gain_mw=low_gain["power_mw"])
    for name in ("lo_low", "lo_high"):
        signed = variants[name]["gain_db"] - nominal["gain_db"]
        result.update({f"gain_{name}_db": variants[name]["gain_db"], f"{name}_difference_signed_db": signed,
                       f"{name}_difference_db": abs(signed), f"lo_swing_{name}_v": variants[name]["lo_swing_v"]})
    result["follow_margin_lo_high"] = variants["lo_high"]["follow_margin"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd(), help="folder that holds circuits/capsiro_i.spice")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--nominal", action="store_true", help="the 0 dBm, high-gain transient alone")
    mode.add_argument("--operating", action="store_true", help="a short transient for the operating figures alone")
    parser.add_argument("--lo-dbm", type=float, default=LO_POWER_DBM, help="available LO power of an operating run")
    arguments = parser.parse_args(argv)
    if arguments.lo_dbm != LO_POWER_DBM and not arguments.operating:
        parser.error("--lo-dbm sets the operating run's drive; the whole bench runs every drive itself")
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, source = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"chain bench: {missing} is not set", file=sys.stderr)
        return 1

    try:
        setup = Setup(Path(arguments.root).resolve(), work, header, source)
        if arguments.operating:
            result, names = setup.run(work, arguments.lo_dbm, operating=True), OPERATING_FIGURES
        elif arguments.nominal:
            result, names = setup.run(work), FIGURES
        else:
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                nominal = pool.submit(setup.run, work)
                jobs = {name: pool.submit(setup.run, work / name, lo_dbm, gain_pin)
                        for name, (lo_dbm, gain_pin) in VARIANTS.items()}
                result = variant_figures(nominal.result(), {name: job.result() for name, job in jobs.items()})
            names = FIGURES + VARIANT_FIGURES
    except (BenchError, netlist.NetlistError, RawFileError, gain.MeasurementError, OSError) as error:
        print(f"chain bench failed: {error}", file=sys.stderr)
        return 1

    return print_figures(result, names, "chain bench", digits=6)


if __name__ == "__main__":
    sys.exit(cputime.run(main))
