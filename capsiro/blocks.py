import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from capsiro import chainbench, cputime, gain, mismatch, model, netlist
from capsiro.chainbench import parameter, source_node_terms, trace
from capsiro.chaindeck import LO_FREQUENCY, BenchError, ChainDecks, print_figures
from capsiro.rawfile import read_raw

# PARAMETERS
# name, unit and meaning of each, read by the printer, blocks.md and the model
PARAMETERS = (
    ("input_gain", "V/V", "gate-source voltage of M1 over the source EMF, bandpass peak"),
    ("input_f0_hz", "Hz", "centre of the input stage's bandpass"),
    ("input_q", "", "Q of the input stage's bandpass"),
    ("input_fit_error_db", "dB", "worst error of the input stage's bandpass from 2110 to 2170 MHz"),
    ("lna_gain", "V/V", "LNA output over M1's gate-source voltage, bandpass peak"),
    ("lna_f0_hz", "Hz", "centre of the LNA stage's bandpass"),
    ("lna_q", "", "Q of the LNA stage's bandpass"),
    ("lna_fit_error_db", "dB", "worst error of the LNA stage's bandpass from 2110 to 2170 MHz"),
    ("balun_gain", "V/V", "differential transconductor gate voltage over the LNA output, bandpass peak"),
    ("balun_f0_hz", "Hz", "centre of the balun stage's bandpass"),
    ("balun_q", "", "Q of the balun stage's bandpass"),
    ("balun_fit_error_db", "dB", "worst error of the balun stage's bandpass from 2110 to 2170 MHz"),
    ("front_gain_2150", "V/V", "differential transconductor gate voltage over the source EMF at 2150 MHz"),
    ("lna_vgs_v", "V", "gate-source voltage of M1 at the operating point"),
    ("lna_id_a", "A", "drain current of M1 at the operating point"),
    ("lna_g1_s", "S", "a1 of M1's drain current against its gate-source voltage"),
    ("lna_g2_per_v", "1/V", "a2/a1 of M1's drain current law"),
    ("lna_g3_per_v2", "1/V2", "a3/a1 of M1's drain current law"),
    ("balun_g1", "V/V", "a1 of the balun's low-frequency law, v(dcg) - v(dcs) against the common input"),
    ("balun_g2_per_v", "1/V", "a2/a1 of the balun's law"),
    ("balun_g3_per_v2", "1/V2", "a3/a1 of the balun's law"),
    ("balun_input_ohm", "ohm", "the balun's input resistance at the common-gate source, at DC"),
    ("balun_driven_g2_per_v", "1/V", "a2/a1 of the balun's law with a current driven into the common-gate source"),
    ("balun_driven_g3_per_v2", "1/V2", "a3/a1 of that law, against the current times the input resistance"),
    ("tc_bias_v", "V", "transconductor gate voltage at the operating point"),
    ("tc_p_a", "A", "transconductor current of side p at the bias"),
    ("tc_n_a", "A", "transconductor current of side n at the bias"),
    ("quad_p_a", "A", "quad current of side p (q1 and q2) at the bias"),
    ("quad_n_a", "A", "quad current of side n (q3 and q4) at the bias"),
    ("tc_g1_p_s", "S", "a1 of side p's transconductor current against its own gate voltage, scaled to RF"),
    ("tc_g2_p_a_per_v2", "A/V2", "a2 of side p's transconductor current law"),
    ("tc_g3_p_a_per_v3", "A/V3", "a3 of side p's transconductor current law, scaled to the core map"),
    ("tc_g1_n_s", "S", "a1 of side n's transconductor current against its own gate voltage, scaled to RF"),
    ("tc_g2_n_a_per_v2", "A/V2", "a2 of side n's transconductor current law"),
    ("tc_g3_n_a_per_v3", "A/V3", "a3 of side n's transconductor current law, scaled to the core map"),
    ("tc_fit_low_v", "V", "lower end of the gate swing over which the transconductor laws are fitted"),
    ("tc_fit_high_v", "V", "upper end of that swing"),
    ("clip_width_a", "A", "width w of the quad side's clip w ln(1 + exp(x / w)) near cut-off"),
    ("source_c_p_f", "F", "capacitance on the quad source node sp, devices from .op and extracted wiring"),
    ("source_c_n_f", "F", "capacitance on the quad source node sn"),
    ("source_g_p_s", "S", "gm + gmbs + gds of the conducting quad device on sp"),
    ("source_g_n_s", "S", "gm + gmbs + gds of the conducting quad device on sn"),
    ("quad_vk_12_v", "V", "Vk of the q1, q2 pair's tanh law against v(lop) - v(lon)"),
    ("quad_vk_34_v", "V", "Vk of the q3, q4 pair's tanh law"),
    ("quad_offset_12_v", "V", "offset of the q1, q2 pair's tanh law"),
    ("quad_offset_34_v", "V", "offset of the q3, q4 pair's tanh law"),
    ("quad_fit_error", "", "worst miss in k of the two tanh laws where |k| < 0.8"),
    ("quad_beta_12", "", "d ln Vk / d ln I of the q1, q2 pair at the bias, from its small-signal split"),
    ("quad_beta_34", "", "d ln Vk / d ln I of the q3, q4 pair at the bias, from its small-signal split"),
    ("quad_vk_sub_v", "V", "Vk of the quad's law as the side current falls to zero, near 2 n Vt"),
    ("quad_vk_power", "", "power of the side current in Vk less quad_vk_sub_v"),
    ("quad_vk_law_error", "", "worst relative miss of that law over the held-LO sweeps at 0.1 to 2 times the bias"),
    ("core_iip3_v", "V", "gate-referred IIP3 amplitude of the core's DC map, quasi-static over the measured LO"),
    ("law_iip3_v", "V", "the same amplitude from the model's core law before its a3 is scaled"),
    ("tc_g3_core_scale", "", "scale on both transconductor sides' a3 that gives the core law the core map's IIP3"),
    ("tc_rf_scale", "", "transconductor's gate-source share at 2.15 GHz over that in DC, applied to its whole law"),
    ("lo_diff_1_v", "V", "LO fundamental of v(lop) - v(lon), amplitude"),
    ("lo_diff_3_v", "V", "third harmonic of v(lop) - v(lon), amplitude"),
    ("lo_diff_3_deg", "deg", "phase of the third harmonic, arg P3 - 3 arg P1"),
    ("lo_cm_v", "V", "mean of (v(lop) + v(lon)) / 2"),
    ("lo_cm_2_v", "V", "second harmonic of the gates' common mode, amplitude"),
    ("lo_cm_2_deg", "deg", "phase of the common mode's second harmonic, arg P2 - 2 arg P1"),
    ("load_p_ohm", "ohm", "load resistance on ifp at the operating point"),
    ("load_n_ohm", "ohm", "load resistance on ifn at the operating point"),
    ("out_c_p_f", "F", "capacitance on ifp without the 1 pF bench load"),
    ("out_c_n_f", "F", "capacitance on ifn without the 1 pF bench load"),
    ("vdd_v", "V", "supply"),
)
NAMES = tuple(name for name, _, _ in PARAMETERS)

# FRONT END
AC_SWEEP = (201, 1.9e9, 2.4e9)
FIT_BAND = (2.0e9, 2.3e9)
ERROR_BAND = (2.11e9, 2.17e9)
ERROR_LIMIT_DB = 0.3
FRONT_FREQUENCY = 2.15e9

# LAWS
LAW_SPAN = 0.1
LAW_STEP = 10e-3
LAW_DEGREE = 7
TC_SPAN = 0.44                 # differential, so each gate moves by half; a quad side cuts off near 0.34 V at tt
TC_STEP = 20e-3
TC_DEGREE = 7
LAW_TOLERANCE = 2e-3           # worst residual over the law's peak-to-peak
BALUN_SPAN = 0.8               # current driven into the common-gate source each way, over that device's bias
BALUN_POINTS = 8               # steps each way

# QUAD
# The pin is searched in three sweeps, each over the stretch that the one before brackets.
SEARCH_STEP = 0.1              # over the whole pin range
CROSSING_STEP = 10e-3          # over the LO differentials that the core map covers
FINE_STEP = 2e-3               # over the pairs' transition, about 20 points where |k| < 0.8
TANH_LIMIT = 0.8
FINE_LIMIT = TANH_LIMIT        # the fine sweep spans the pin levels where |k| stays under this, a crossing step wider
TANH_TOLERANCE = 0.03          # the quad law is sharper than tanh and misses by about 0.02 at |k| = 0.8
CLIP_FRACTION = 0.5            # fit where the quad side carries under half its bias current
HELD_FRACTION = 0.5            # the transconductor law is fitted where the quad carries over half of it
CLIP_TOLERANCE = 0.05

# CORE MAP
# The third-order term changes fast with the LO level near the crossing, so the levels stay dense
# (six levels in place of eleven moved the map's IIP3 by 1.2 dB at tt) and each level's sweep is short.
MAP_LEVELS = 11
MAP_SWING = 0.4                # LO differential covered, beyond the largest measured swing
MAP_SPAN = 0.08                # gate differential, each way
MAP_STEP = 20e-3
MAP_DEGREE = 5

# VK LAW
CURRENT_RATIOS = (0.1, 0.35, 1.0, 2.0)   # side p over its bias, side n moves the other way
CURRENT_SPAN = 0.6             # gate differential of the side current sweep at the crossing, each way
CURRENT_STEP = 40e-3
CURRENT_PIN_LIMIT = 0.97       # the LO sweeps span the pin levels where |k| at the bias stays under this
CURRENT_PIN_STEP = 2e-3        # a 4 mV step moved quad_vk_power by 3% at tt
CURRENT_DECKS = 2
CURRENT_TANH_TOLERANCE = 0.05  # the tanh fit misses by 0.03 at twice the bias
VK_LAW_TOLERANCE = 0.03
POWER_RANGE = (0.25, 4.0)
CUBIC_SCALE_RANGE = (0.05, 50.0)
FIT_RATIO_FLOOR = 0.9           # of the lowest ratio, for a side that lands just under it

# LO
SETTLE = 5e-9                  # the LO fundamental at the gates reads 5e-4 over its value after 10 ns
LO_PERIODS = 5

# forced nets as tag, net under xdut and share of v(sweep)
FORCED = (("gate", "xlna.gate", 1), ("gcs", "xbalun.gcs", 1), ("scg", "xbalun.scg", 1),
          ("rfp", "rfp", 0.5), ("rfn", "rfn", -0.5))
LAWS = {"lna_law": (("gate",), LAW_SPAN, LAW_STEP),
        "balun_law": (("gcs", "scg"), LAW_SPAN, LAW_STEP),
        "tc_law": (("rfp", "rfn"), TC_SPAN, TC_STEP)}
AC_SAVES = ("v(xdut.xlna.gate)", "v(xdut.xlna.src)", "v(xdut.lnaout)", "v(xdut.rfp)", "v(xdut.rfn)",
            "v(xdut.xmix.degp)", "v(xdut.xmix.degn)")

# Every DC point of these decks falls back to gmin stepping under ngbehavior=hsa, so the sweeps
# skip the plain Newton attempt (noopiter). A quad sweep gave the same currents within 5e-15 A.
NO_OP_ITERATION = "option noopiter"

# The forcing sources hang on their nets through this resistance until a sweep engages them.
OPEN = "1e12"
CLOSED = "1m"

# The LNA drives the balun as a current. A second balun sweep drives a current into the common-gate
# source, with the common-source gate made to follow that node as the coupling capacitors do in band.
# Its law is printed and not carded, because in the model it put the IM3 at the transconductor gates
# 13 dB over the transistors' at tt, where the forced-voltage law is 4 dB over. A DC sweep loads the
# node's second-order swing alike at the difference and the double frequency, which the chain does not.
# The follower hangs open and the current stays at zero outside that sweep.
BALUN_DRIVE = ("vbalun balun_unit 0 dc 0",
               "ebalun balun_drive 0 balun_unit 0 1",
               "ginject 0 xdut.xbalun.scg balun_drive 0 1",
               "vbase_driven base_driven 0 dc 0",
               "vbase_follow base_follow 0 dc 0",
               "efollow follow_gcs base_follow xdut.xbalun.scg base_driven 1",
               f"rfollow follow_gcs xdut.xbalun.gcs {OPEN}")

LNA_INSTANCE = "xdut.xlna"
BALUN_INSTANCE = "xdut.xbalun"
SIDES = {"p": ("sp", "tcp", ("q1", "q2"), "degp"), "n": ("sn", "tcn", ("q3", "q4"), "degn")}
TOP = Path("circuits") / "capsiro_i.spice"


# FITS

def bandpass(frequency, peak, centre, q):
    """Magnitude of K / (1 + j Q (f / f0 - f0 / f))."""
    frequency = np.asarray(frequency, dtype=float)
    return peak / np.sqrt(1 + (q * (frequency / centre - centre / frequency)) ** 2)


def fit_bandpass(frequency, magnitude):
    """K, f0 and Q of the bandpass that fits the magnitude in dB by least squares."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise BenchError("bandpass fit needs a positive finite magnitude")
    measured = 20 * np.log10(magnitude)

    def residual(p):
        return 20 * np.log10(bandpass(frequency, np.exp(p[0]), np.exp(p[1]), np.exp(p[2]))) - measured

    low, high = frequency.min(), frequency.max()
    best = None
    # Starts on both sides of a flat response, because Q and f0 trade against each other there.
    for centre in (frequency[np.argmax(magnitude)], np.sqrt(low * high), low, high):
        for q in (0.5, 3.0, 20.0):
            start = [np.log(magnitude.max()), np.log(centre), np.log(q)]
            result = least_squares(residual, start, bounds=([-np.inf, np.log(low / 4), np.log(1e-3)],
                                                            [np.inf, np.log(high * 4), np.log(1e3)]))
            if best is None or result.cost < best.cost:
                best = result
    return tuple(float(np.exp(p)) for p in best.x)


def bandpass_error_db(frequency, magnitude, fitted, band=ERROR_BAND):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise BenchError("no frequency point in the error band")
    error = 20 * np.log10(np.asarray(magnitude)[inside] / bandpass(frequency[inside], *fitted))
    return float(np.max(np.abs(error)))


def taylor(x, y, degree=LAW_DEGREE):
    """Coefficients a0..a3 about x = 0 of a polynomial fit, and the worst residual over the peak-to-peak."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) <= degree + 2:
        raise BenchError(f"{len(x)} points are too few for a degree {degree} fit")
    fitted = np.polynomial.Polynomial.fit(x, y, degree)
    spread = np.ptp(y)
    if spread == 0:
        raise BenchError("the law does not move over its sweep")
    coefficients = fitted.convert().coef
    coefficients = np.concatenate([coefficients, np.zeros(max(0, 4 - len(coefficients)))])
    return coefficients[:4], float(np.max(np.abs(fitted(x) - y)) / spread)


def crossing(differential, share):
    """Differential at which the share passes zero, from a cubic through the four points about its sign change."""
    differential, share = np.asarray(differential, dtype=float), np.asarray(share, dtype=float)
    if len(share) < 4:
        raise BenchError(f"only {len(share)} points about the pair's crossing")
    linear = mismatch.equal_current_point(differential, share, np.zeros_like(share))
    changes = np.nonzero(np.signbit(share[:-1]) != np.signbit(share[1:]))[0]
    index = changes[np.argmin(np.abs(differential[changes] - linear))]
    first = int(np.clip(index - 1, 0, len(share) - 4))
    near = slice(first, first + 4)
    roots = np.roots(np.polyfit(differential[near] - linear, share[near], 3))
    step = abs(differential[index + 1] - differential[index])
    roots = roots[np.isreal(roots)].real
    roots = roots[np.abs(roots) <= step]
    if len(roots) == 0:
        raise BenchError(f"the share's cubic has no zero within {step:.3g} V of its crossing at {linear:.4g} V")
    return float(linear + roots[np.argmin(np.abs(roots))])


def fit_tanh(differential, share, limit=TANH_LIMIT):
    """Vk and offset of share = tanh((v - offset) / Vk) over the points where |share| < limit.

    The offset is the crossing itself, where the pair's currents are equal, and only Vk is fitted.
    The quad law is sharper than tanh, so a fitted offset follows where the sweep's points happen to
    fall (0.02 mV at tt, where the crossing moves 0.002 mV from a 0.5 to a 2 mV pin step).
    """
    differential, share = np.asarray(differential, dtype=float), np.asarray(share, dtype=float)
    inside = np.abs(share) < limit
    if inside.sum() < 5:
        raise BenchError(f"only {inside.sum()} sweep points lie where |k| < {limit}")
    v, k = differential[inside], share[inside]
    offset = crossing(differential, share)
    slope = np.polyfit(v - offset, np.arctanh(k), 1)[0]
    result = least_squares(lambda p: np.tanh((v - offset) / p[0]) - k, [1 / slope])
    vk = float(result.x[0])
    worst = float(np.max(np.abs(np.tanh((v - offset) / vk) - k)))
    return vk, offset, worst


def fit_beta(differential, split, vk, offset, limit=TANH_LIMIT):
    """beta of a Vk that goes as the side current to the beta.

    With I1 = I (1 + tanh(v / Vk(I))) / 2, a small change of I splits as
    tanh(u) - beta u sech(u)^2, u = (v - offset) / Vk, which is fitted to the devices' own split.
    """
    u = (np.asarray(differential, dtype=float) - offset) / vk
    inside = np.abs(np.tanh(u)) < limit
    if inside.sum() < 5:
        raise BenchError(f"only {inside.sum()} sweep points lie where |k| < {limit}")
    shape = u[inside] / np.cosh(u[inside]) ** 2
    residual = np.tanh(u[inside]) - np.asarray(split, dtype=float)[inside]
    return float(np.dot(shape, residual) / np.dot(shape, shape))


def softplus(x, width):
    return width * np.logaddexp(0, np.asarray(x, dtype=float) / width)


def fit_softplus(x, y):
    """Width w of y = w ln(1 + exp(x / w)), and the worst residual over the largest y."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 3:
        raise BenchError(f"only {len(x)} points to fit the clip")
    scale = np.max(np.abs(y))
    # the width is solved in log form, so it stays positive
    start = max(scale / 4, 1e-12)
    result = least_squares(lambda p: (softplus(x, np.exp(p[0])) - y) / scale, [np.log(start)])
    width = float(np.exp(result.x[0]))
    return width, float(np.max(np.abs(softplus(x, width) - y)) / scale)


def harmonic_phase_deg(harmonic, fundamental, order):
    """arg P_n - n arg P_1, wrapped to +-180 degrees."""
    angle = np.angle(harmonic) - order * np.angle(fundamental)
    return float(np.degrees(np.angle(np.exp(1j * angle))))


# DECK PIECES

def forcing(tag, net, gain_on_sweep):
    """A source that holds the net at its .op level plus gain times v(sweep), open until engaged."""
    return [f"vbase_{tag} base_{tag} 0 dc 0",
            f"eforce_{tag} force_{tag} base_{tag} sweep 0 {gain_on_sweep}",
            f"rforce_{tag} force_{tag} {net} {OPEN}"]


def engaged(tags, closed):
    return [f"alter rforce_{tag} resistance = {CLOSED if closed else OPEN}" for tag in tags]


def id_vectors(elements, instance):
    return [f"@m.{element.path(instance)}[id]" for element in elements]


def group_sum(plot, vectors):
    return sum(trace(plot, name) for name in vectors)


def named_device(cells, cell, name):
    devices = [element for element in cells[cell] if element.name == name]
    if len(devices) != 1:
        raise BenchError(f"{name} is not in the {cell} subcircuit")
    return devices[0]


def finished(scale, start, stop, step):
    """Fail a sweep that did not run from start to stop."""
    count = int(round((stop - start) / step)) + 1
    if len(scale) != count or abs(scale[0] - start) > step / 100 or abs(scale[-1] - stop) > step / 100:
        raise BenchError(f"a sweep ran {len(scale)} of {count} points, {scale[0]:.4g} to {scale[-1]:.4g}")
    return scale


def swept(plot, start, stop, step):
    return finished(trace(plot, plot.scale), start, stop, step)


# OPERATING DECK

class Core:
    """Device vectors of the core and front end, found in the simulated netlist."""

    def __init__(self, chain):
        self.cells = netlist.subcircuits(chain.netlist)
        netlist.check_parsed(chain.netlist, netlist.MIXER)
        self.groups = netlist.mixer_groups(self.cells)
        self.top = netlist.subcircuits(chain.root / TOP)
        self.m1 = named_device(self.cells, "lna", "xm1").path(LNA_INSTANCE)
        self.cg = named_device(self.cells, "balun", "xmcg").path(BALUN_INSTANCE)
        self.loads = mismatch.load_currents(self.cells)
        self.quad = {name: mismatch.fingers(self.groups[name], net)
                     for name, net in (("q1", "sp"), ("q2", "sp"), ("q3", "sn"), ("q4", "sn"))}
        self.tc_vectors = {side: id_vectors(self.groups[tc], mismatch.MIXER_INSTANCE)
                           for side, (_, tc, _, _) in SIDES.items()}
        # each quad finger of a side with the output net at the far end of its channel
        self.quad_fingers = {side: [(element.path(mismatch.MIXER_INSTANCE), netlist.across(element, source))
                                    for name in quads for element in self.groups[name]]
                             for side, (source, _, quads, _) in SIDES.items()}


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo op {name} $&{name}"]


def operating_lines(core):
    """Echo lines of the .op quantities, and the names they echo."""
    lines = []
    for net in ("xlna.gate", "xlna.src", "xbalun.gcs", "xbalun.scg", "rfp", "rfn"):
        lines += echo(net.replace(".", "_"), f"v(xdut.{net})")
    lines += echo("m1_id", f"@m.{core.m1}[id]")
    lines += echo("cg_id", f"abs(@m.{core.cg}[id])")
    lines += echo("vdd_level", "v(vdd)")
    for side, (net, _, _, _) in SIDES.items():
        terms = " + ".join(source_node_terms(core.groups, net))
        lines += echo(f"source_c_{side}", terms)
    for name in netlist.QUADS:
        for quantity in ("id", "gm", "gmbs", "gds"):
            terms = " + ".join(f"abs({parameter(element, quantity)})" for element in core.groups[name])
            lines += echo(f"{name}_{quantity}", terms)
    for output, current in core.loads.items():
        lines += echo(f"load_{output}", f"(v(vdd) - v({output})) / abs({current})")
        junctions = [parameter(element, netlist.junction(element, output))
                     for name in netlist.QUADS for element in core.groups[name]
                     if output in netlist.channel(element)]
        if not junctions:
            raise BenchError(f"no quad device drains into {output}")
        lines += echo(f"junction_{output}", " + ".join(junctions))
    names = [line.split()[1] for line in lines if line.startswith("let ")]
    return lines, names


def core_deck(chain, core):
    """One held-LO deck: .op, the front end's .ac, and the DC laws of the LNA, balun and transconductor.

    The pin is held at VDD, where the LO buffer is fully steered, so q1 and q3 conduct.
    """
    tc_saves = [v for side in SIDES for v in core.tc_vectors[side]]
    quad_saves = [f"@m.{path}[id]" for side in SIDES for path, _ in core.quad_fingers[side]]
    vdsat = [parameter(element, "vdsat") for tc in ("tcp", "tcn") for element in core.groups[tc]]
    law_saves = ["v(xdut.xbalun.dcg)", "v(xdut.xbalun.dcs)", "v(ifp)", "v(ifn)", f"@m.{core.m1}[id]"]
    law_saves += [f"v(xdut.xmix.{net})" for net in ("sp", "sn", "degp", "degn")]

    extra = ["vsweep sweep 0 dc 0", *BALUN_DRIVE]
    for tag, net, scale in FORCED:
        extra += forcing(tag, f"xdut.{net}", scale)
        law_saves.append(f"v(xdut.{net})")

    op_lines, op_names = operating_lines(core)
    points, start, stop = AC_SWEEP
    control = ["op", *op_lines]
    # the driven balun sweep runs over +-1 and its current scales with the common-gate device's bias
    control += [f"let balun_span = {BALUN_SPAN} * cg_id", "alter ebalun gain = $&balun_span"]
    for tag, net, _ in FORCED:
        control += [f"let base_{tag} = v(xdut.{net})", f"alter vbase_{tag} dc = base_{tag}"]
    control += ["alter vbase_driven dc = base_scg", "alter vbase_follow dc = base_gcs"]
    control += [f"save {' '.join(AC_SAVES)}",
                f"ac lin {points} {start:.6g} {stop:.6g}",
                "write front_ac.raw",
                f"save {' '.join(law_saves + tc_saves + quad_saves + vdsat)}",
                NO_OP_ITERATION]
    for name, (tags, span, step) in LAWS.items():
        control += engaged(tags, True)
        control += [f"dc vsweep {-span:.6g} {span:.6g} {step:.6g}", f"write {name}.raw"]
        control += engaged(tags, False)
    control += [f"alter rfollow resistance = {CLOSED}", f"dc vbalun -1 1 {1 / BALUN_POINTS:.9g}",
                "write balun_driven_law.raw", f"alter rfollow resistance = {OPEN}"]

    fixture = chain.fixture(chain.held_lo(chain.vdd), rf="vrf rfsrc 0 dc 0 ac 1", extra="\n".join(extra))
    log = chain.run("core", fixture, "\n".join(control))
    return mismatch.echoed(log, "op", op_names)


# FRONT END

def stage_fit(frequency, transfer):
    magnitude = np.abs(transfer)
    band = (frequency >= FIT_BAND[0] * (1 - 1e-9)) & (frequency <= FIT_BAND[1] * (1 + 1e-9))
    fitted = fit_bandpass(frequency[band], magnitude[band])
    return fitted, bandpass_error_db(frequency, magnitude, fitted)


def front_end(work):
    plot = read_raw(work / "front_ac.raw")[0]
    points, start, stop = AC_SWEEP
    frequency = swept(plot, start, stop, (stop - start) / (points - 1))

    def node(name):
        values = plot.vectors.get(name.lower())
        if values is None or not np.all(np.isfinite(values)):
            raise BenchError(f"front end .ac has no finite {name}")
        return values

    gate = node("v(xdut.xlna.gate)") - node("v(xdut.xlna.src)")
    lna = node("v(xdut.lnaout)")
    balun = node("v(xdut.rfp)") - node("v(xdut.rfn)")
    figures = {}
    for stage, transfer in (("input", gate), ("lna", lna / gate), ("balun", balun / lna)):
        (peak, centre, q), error = stage_fit(frequency, transfer)
        if error > ERROR_LIMIT_DB:
            raise BenchError(f"{stage} bandpass misses by {error:.2f} dB in band, over {ERROR_LIMIT_DB} dB")
        figures.update({f"{stage}_gain": peak, f"{stage}_f0_hz": centre, f"{stage}_q": q,
                        f"{stage}_fit_error_db": error})
    figures["front_gain_2150"] = float(np.interp(FRONT_FREQUENCY, frequency, np.abs(balun)))
    return figures


def tc_rf_scale(work):
    """Transconductor's differential gate-source share at 2.15 GHz over its share in DC.

    The sinks' drains put a few hundred fF on the transconductor sources, which bypass part of the
    degeneration at RF, so the DC law is scaled by how much more of the gate voltage reaches the channel.
    """
    plot = read_raw(work / "front_ac.raw")[0]
    points, start, stop = AC_SWEEP
    frequency = swept(plot, start, stop, (stop - start) / (points - 1))
    gate = plot.vectors["v(xdut.rfp)"] - plot.vectors["v(xdut.rfn)"]
    source = plot.vectors["v(xdut.xmix.degp)"] - plot.vectors["v(xdut.xmix.degn)"]
    rf_share = abs(np.interp(FRONT_FREQUENCY, frequency, 1 - source / gate))

    law = read_raw(work / "tc_law.raw")[0]
    differential = swept(law, -LAWS["tc_law"][1], LAWS["tc_law"][1], LAWS["tc_law"][2])
    degeneration = trace(law, "v(xdut.xmix.degp)") - trace(law, "v(xdut.xmix.degn)")
    centre = int(np.argmin(np.abs(differential)))
    dc_share = 1 - (degeneration[centre + 1] - degeneration[centre - 1]) / (differential[centre + 1] - differential[centre - 1])
    if not (np.isfinite(rf_share) and np.isfinite(dc_share)) or dc_share <= 0:
        raise BenchError(f"transconductor gate-source shares are {rf_share} at RF and {dc_share} in DC")
    return {"tc_rf_scale": float(rf_share / dc_share)}


# LAWS

def checked_taylor(name, x, y, degree=LAW_DEGREE):
    coefficients, residual = taylor(x, y, degree)
    if residual > LAW_TOLERANCE:
        raise BenchError(f"{name} fit misses by {residual:.2g} of its range, over {LAW_TOLERANCE}")
    return coefficients


def quad_side_current(plot, fingers, source):
    """Current from the outputs into the source node, negative through a finger that conducts backwards.

    ngspice gives [id] in the conducting direction, so the sign comes from the channel's voltages.
    """
    total = 0
    for path, drain in fingers:
        node = f"v({drain})" if drain in ("ifp", "ifn") else f"v(xdut.xmix.{drain})"
        sign = np.sign(trace(plot, node) - trace(plot, f"v(xdut.xmix.{source})"))
        total = total + sign * trace(plot, f"@m.{path}[id]")
    return total


def symmetric_span(valid, centre):
    """Largest m with every point from centre - m to centre + m valid."""
    if not valid[centre]:
        raise BenchError("the transconductor law is not valid at its bias")
    span = 0
    while (centre - span - 1 >= 0 and centre + span + 1 < len(valid)
           and valid[centre - span - 1] and valid[centre + span + 1]):
        span += 1
    return span


def clip_region(x, quad, bias_index):
    """Indices from the bias down to the quad current's least positive value, with x under the fraction."""
    indices = []
    step = -1 if x[0] < x[-1] else 1
    index = bias_index
    while 0 <= index < len(x):
        if quad[index] <= 0 or (indices and quad[index] >= quad[indices[-1]]):
            break
        indices.append(index)
        index += step
    inside = [i for i in indices if x[i] <= CLIP_FRACTION * quad[bias_index]]
    return np.array(sorted(inside))


def laws(work, core, point):
    figures = {}

    plot = read_raw(work / "lna_law.raw")[0]
    offset = swept(plot, -LAWS["lna_law"][1], LAWS["lna_law"][1], LAWS["lna_law"][2])
    vgs = trace(plot, "v(xdut.xlna.gate)") - trace(plot, "v(xdut.xlna.src)")
    a = checked_taylor("LNA law", vgs - np.interp(0, offset, vgs), trace(plot, f"@m.{core.m1}[id]"))
    figures.update({"lna_vgs_v": point["xlna_gate"] - point["xlna_src"], "lna_id_a": point["m1_id"], "lna_g1_s": a[1],
                    "lna_g2_per_v": a[2] / a[1], "lna_g3_per_v2": a[3] / a[1]})

    plot = read_raw(work / "balun_law.raw")[0]
    common = swept(plot, -LAWS["balun_law"][1], LAWS["balun_law"][1], LAWS["balun_law"][2])
    out = trace(plot, "v(xdut.xbalun.dcg)") - trace(plot, "v(xdut.xbalun.dcs)")
    a = checked_taylor("balun law", common, out - np.interp(0, common, out))
    figures.update({"balun_g1": a[1], "balun_g2_per_v": a[2] / a[1], "balun_g3_per_v2": a[3] / a[1]})

    plot = read_raw(work / "balun_driven_law.raw")[0]
    current = BALUN_SPAN * point["cg_id"] * swept(plot, -1, 1, 1 / BALUN_POINTS)
    source = trace(plot, "v(xdut.xbalun.scg)")
    resistance = checked_taylor("balun input", current, source - np.interp(0, current, source))[1]
    # the model's LNA output is linear in the LNA's current, so the law is taken against current times resistance
    out = trace(plot, "v(xdut.xbalun.dcg)") - trace(plot, "v(xdut.xbalun.dcs)")
    a = checked_taylor("driven balun law", current * resistance, out - np.interp(0, current, out))
    figures.update({"balun_input_ohm": resistance, "balun_driven_g2_per_v": a[2] / a[1],
                    "balun_driven_g3_per_v2": a[3] / a[1]})

    plot = read_raw(work / "tc_law.raw")[0]
    differential = swept(plot, -LAWS["tc_law"][1], LAWS["tc_law"][1], LAWS["tc_law"][2])
    centre = int(np.argmin(np.abs(differential)))
    currents, valid, clip_x, clip_y = {}, np.ones(len(differential), dtype=bool), [], []
    for side, (source, tc, _, degeneration) in SIDES.items():
        current = group_sum(plot, core.tc_vectors[side])
        headroom = trace(plot, f"v(xdut.xmix.{source})") - trace(plot, f"v(xdut.xmix.{degeneration})")
        margin = np.min([headroom - np.abs(trace(plot, parameter(element, "vdsat")))
                         for element in core.groups[tc]], axis=0)
        quad = quad_side_current(plot, core.quad_fingers[side], source)
        figures[f"tc_{side}_a"], figures[f"quad_{side}_a"] = current[centre], quad[centre]
        # Once the quad side starves, the source node rises and moves the transconductor's drain,
        # which is the clip's part of the model, so the law is fitted only where the quad holds the node.
        valid &= (margin > 0) & (quad > HELD_FRACTION * quad[centre])
        currents[side] = current
        injection = current[centre] - quad[centre]
        region = clip_region(current - injection, quad, centre)
        clip_x.append((current - injection)[region])
        clip_y.append(quad[region])

    span = symmetric_span(valid, centre)
    inside = slice(centre - span, centre + span + 1)
    for side, current in currents.items():
        gate = differential / 2 if side == "p" else -differential / 2
        a = checked_taylor(f"transconductor law {side}", gate[inside], current[inside], TC_DEGREE)
        figures.update({f"tc_g1_{side}_s": a[1], f"tc_g2_{side}_a_per_v2": a[2], f"tc_g3_{side}_a_per_v3": a[3]})
    figures["tc_fit_low_v"], figures["tc_fit_high_v"] = differential[centre - span] / 2, differential[centre + span] / 2
    figures["tc_bias_v"] = (point["rfp"] + point["rfn"]) / 2

    width, residual = fit_softplus(np.concatenate(clip_x), np.concatenate(clip_y))
    if residual > CLIP_TOLERANCE:
        raise BenchError(f"clip fit misses by {residual:.2g} of the quad current, over {CLIP_TOLERANCE}")
    figures["clip_width_a"] = width
    return figures


def operating_figures(core, point):
    figures = {"vdd_v": point["vdd_level"]}
    for side, (source, _, quads, _) in SIDES.items():
        figures[f"source_c_{side}_f"] = point[f"source_c_{side}"] + netlist.capacitance_on(
            core.cells, netlist.MIXER, source)
        conducting = max(quads, key=lambda name: point[f"{name}_id"])
        figures[f"source_g_{side}_s"] = sum(point[f"{conducting}_{q}"] for q in ("gm", "gmbs", "gds"))
    for side, output in (("p", "ifp"), ("n", "ifn")):
        figures[f"load_{side}_ohm"] = point[f"load_{output}"]
        figures[f"out_c_{side}_f"] = (point[f"junction_{output}"]
                                      + netlist.capacitance_on(core.cells, netlist.MIXER, output)
                                      + netlist.capacitance_on(core.top, "capsiro_i", output))
    return figures


# QUAD SWITCHING

def pair_share(currents, pair):
    first, second = (currents[name] for name in mismatch.PAIRS[pair])
    total = first + second
    if np.any(total <= 0):
        raise BenchError(f"pair {pair} carries no current at some sweep level")
    return (first - second) / total


def fine_span(level, currents):
    """Pin levels that hold every pair's |k| under FINE_LIMIT, widened by a crossing step."""
    inside = np.zeros(len(level), dtype=bool)
    for pair in mismatch.PAIRS:
        inside |= np.abs(pair_share(currents, pair)) < FINE_LIMIT
    if not inside.any():
        raise BenchError("the crossing sweep never finds the quad between its states")
    chosen = level[inside]
    return max(level[0], chosen.min() - CROSSING_STEP), min(level[-1], chosen.max() + CROSSING_STEP)


def on_grid(start, stop, step):
    return max(np.floor(start / step) * step, 0.0), np.ceil(stop / step) * step


def crossing_span(search):
    """Pin levels about the crossing out to the search points where the LO differential passes MAP_SWING."""
    level, differential, _ = search
    centre = int(np.argmin(np.abs(level - np.mean(mismatch.crossing_levels(search)))))
    low = high = centre
    while low > 0 and differential[low] > -MAP_SWING:
        low -= 1
    while high < len(level) - 1 and differential[high] < MAP_SWING:
        high += 1
    return on_grid(level[low], level[high], CROSSING_STEP)


def quad_search(chain, core):
    """The held-LO pin over its whole range, then at a finer step over the crossing.

    Returns both sweeps, the crossing sweep, which the fine sweep, the core map's levels and the
    Vk law's span are taken from, last.
    """
    top = chain.vdd + mismatch.PIN_OVERDRIVE
    search = mismatch.sweep(chain, "quad_search", 0.0, top, SEARCH_STEP, core.quad, before=f"{NO_OP_ITERATION}\n")
    finished(search[0], 0.0, top, SEARCH_STEP)
    start, stop = crossing_span(search)
    swept = mismatch.sweep(chain, "quad_crossing", start, stop, CROSSING_STEP, core.quad,
                           before=f"{NO_OP_ITERATION}\n")
    finished(swept[0], start, stop, CROSSING_STEP)
    return search, swept


def pair_tanh(differential, currents, pair, tolerance, sweep):
    """The pair's current share over a sweep and its tanh fit; the sweep must carry the pair between its states."""
    share = pair_share(currents, pair)
    if not (min(share[0], share[-1]) < -TANH_LIMIT and max(share[0], share[-1]) > TANH_LIMIT):
        raise BenchError(f"{sweep} leaves pair {pair} between {share[0]:.3f} and {share[-1]:.3f}")
    fit = fit_tanh(differential, share)
    if fit[2] > tolerance:
        raise BenchError(f"tanh fit of pair {pair} in {sweep} misses by {fit[2]:.3f}, over {tolerance}")
    return share, fit


def quad_switching(chain, core, swept):
    start, stop = on_grid(*fine_span(swept[0], swept[2]), FINE_STEP)
    # each finger's conductance from its source, for the small-signal split
    conductances = [f"@m.{path}[{quantity}]" for signed in core.quad.values() for path, _ in signed
                    for quantity in ("gm", "gmbs", "gds")]
    level, differential, currents = mismatch.sweep(chain, "quad_fine", start, stop, FINE_STEP, core.quad,
                                                   before=f"{NO_OP_ITERATION}\nsave {' '.join(conductances)}\n")
    finished(level, start, stop, FINE_STEP)
    plot = read_raw(chain.work / "quad_fine.raw")[0]
    conductance = {name: sum(np.abs(trace(plot, f"@m.{path}[{quantity}]"))
                             for path, _ in signed for quantity in ("gm", "gmbs", "gds"))
                   for name, signed in core.quad.items()}
    figures = {"quad_fit_error": 0.0}
    for pair, label in (("q12", "12"), ("q34", "34")):
        share, (vk, offset, worst) = pair_tanh(differential, currents, pair, TANH_TOLERANCE, "the fine sweep")
        figures[f"quad_vk_{label}_v"], figures[f"quad_offset_{label}_v"] = vk, offset
        first, second = (conductance[name] for name in mismatch.PAIRS[pair])
        figures[f"quad_beta_{label}"] = fit_beta(differential, (first - second) / (first + second), vk, offset)
        figures["quad_fit_error"] = max(figures["quad_fit_error"], worst)
    return figures


# CORE MAP
# A DC map of the whole core, the gate differential swept at held LO levels across the swing, whose
# third-order conversion over the measured LO is printed beside the model's core law.

def map_levels(sweeps):
    """Pin levels that put the LO differential at MAP_LEVELS points across the swing, from the pin sweeps."""
    level = np.concatenate([sweep[0] for sweep in sweeps])
    differential = np.concatenate([sweep[1] for sweep in sweeps])
    order = np.argsort(differential)
    low, high = max(-MAP_SWING, differential.min()), min(MAP_SWING, differential.max())
    targets = np.linspace(low, high, MAP_LEVELS)
    return np.interp(targets, differential[order], level[order])


def gate_forcing():
    forced = [entry for entry in FORCED if entry[0] in ("rfp", "rfn")]
    extra = ["vsweep sweep 0 dc 0"]
    for tag, net, scale in forced:
        extra += forcing(tag, f"xdut.{net}", scale)
    control = ["op"]
    for tag, net, _ in forced:
        control += [f"let base_{tag} = v(xdut.{net})", f"alter vbase_{tag} dc = base_{tag}"]
    return extra, control, [tag for tag, _, _ in forced]


def core_map(chain, core, levels, crossing, third_order=True):
    """First- and third-order coefficients of I(ifp) - I(ifn) against the gate differential at each level.

    The same deck sweeps the gates over a wide span with the LO pin at the crossing, for the Vk law's
    levels, which is all that it runs without third_order.
    """
    mapped = levels if third_order else ()
    quad_saves = [f"@m.{path}[id]" for side in SIDES for path, _ in core.quad_fingers[side]]
    extra, control, tags = gate_forcing()
    control += [f"save v(xdut.lop) v(xdut.lon) v(ifp) v(ifn) v(xdut.xmix.sp) v(xdut.xmix.sn) {' '.join(quad_saves)}"]
    control += engaged(tags, True) + [NO_OP_ITERATION]
    for index, level in enumerate(mapped):
        control += [f"alter vlo dc = {level:.6f}", f"dc vsweep {-MAP_SPAN:.6g} {MAP_SPAN:.6g} {MAP_STEP:.6g}",
                    f"write core_map_{index}.raw"]
    control += [f"alter vlo dc = {crossing:.6f}",
                f"dc vsweep {-CURRENT_SPAN:.6g} {CURRENT_SPAN:.6g} {CURRENT_STEP:.6g}", "write side_currents.raw"]
    chain.run("core_map", chain.fixture(chain.held_lo(levels[0]), extra="\n".join(extra)), "\n".join(control))

    differentials, first, third = [], [], []
    for index in range(len(mapped)):
        plot = read_raw(chain.work / f"core_map_{index}.raw")[0]
        gate = swept(plot, -MAP_SPAN, MAP_SPAN, MAP_STEP)
        output = 0
        for side in SIDES:
            for path, net in core.quad_fingers[side]:
                output = output + (1 if net == "ifp" else -1) * np.abs(trace(plot, f"@m.{path}[id]"))
        coefficients = np.polynomial.polynomial.polyfit(gate, output, MAP_DEGREE)
        differentials.append(float(np.mean(trace(plot, "v(xdut.lop)") - trace(plot, "v(xdut.lon)"))))
        first.append(coefficients[1])
        third.append(coefficients[3])
    return np.array(differentials), np.array(first), np.array(third)


def law_coefficients(blocks, levels):
    gate = np.arange(-MAP_SPAN, MAP_SPAN + MAP_STEP / 2, MAP_STEP)
    rows = [np.polynomial.polynomial.polyfit(gate, model.core_law(blocks, level, gate), MAP_DEGREE)
            for level in levels]
    return np.array([row[1] for row in rows]), np.array([row[3] for row in rows])


def core_intercepts(blocks, mapped):
    """Gate-referred IIP3 amplitudes of the core map and of the model's core law, over the measured LO."""
    levels, first, third = mapped
    amplitudes = []
    for coefficients in ((first, third), law_coefficients(blocks, levels)):
        terms = model.conversion_terms(levels, *coefficients, blocks)
        amplitudes.append(float(np.sqrt(4 / 3 * abs(terms[0] / terms[1]))))
    return tuple(amplitudes)


def core_cubic_scale(blocks, mapped):
    """Scale of both transconductor sides' a3 that gives the model's core law the core map's IIP3.

    The transconductor law is swept at its own devices, but the core map also holds what the quad adds
    in DC (the source node and the transconductor's drain moving with the signal), which is about 5 dB
    of the core's IIP3 with the sinks in place.
    """
    core_v, law_v = core_intercepts(blocks, mapped)

    def scaled(scale):
        trial = dict(blocks)
        for side in SIDES:
            trial[f"tc_g3_{side}_a_per_v3"] = scale * blocks[f"tc_g3_{side}_a_per_v3"]
        return trial

    def miss(log_scale):
        return np.log(core_intercepts(scaled(np.exp(log_scale)), mapped)[1] / core_v)

    low, high = np.log(CUBIC_SCALE_RANGE[0]), np.log(CUBIC_SCALE_RANGE[1])
    if miss(low) * miss(high) > 0:
        raise BenchError(f"no a3 scale from {CUBIC_SCALE_RANGE[0]} to {CUBIC_SCALE_RANGE[1]} gives the core "
                         f"map's IIP3 of {core_v:.3g} V (the law gives {law_v:.3g} V)")
    scale = float(np.exp(brentq(miss, low, high, xtol=1e-6)))
    result = {"core_iip3_v": core_v, "law_iip3_v": law_v, "tc_g3_core_scale": scale}
    for side in SIDES:
        result[f"tc_g3_{side}_a_per_v3"] = scale * blocks[f"tc_g3_{side}_a_per_v3"]
    return result


# VK LAW
# The pair's tanh is fitted at its bias, while P1dB drives the side current through zero every cycle.
# Vk is measured from held-LO sweeps at gate differentials that set side p from 0.1 to 2 times its
# bias, and the same sweeps carry side n from near twice its bias down. Moving the sides the other
# way keeps the outputs near their common mode, where a common shift would put the quad in triode.

def current_levels(work, core, ratios=CURRENT_RATIOS):
    """Gate differentials that put side p's current at each ratio of its value at zero differential."""
    plot = read_raw(work / "side_currents.raw")[0]
    differential = swept(plot, -CURRENT_SPAN, CURRENT_SPAN, CURRENT_STEP)
    current = quad_side_current(plot, core.quad_fingers["p"], "sp")
    bias = np.interp(0.0, differential, current)
    # only the stretch about zero where the current rises, as a starved side flattens out
    low = high = int(np.argmin(np.abs(differential)))
    while low > 0 and current[low - 1] < current[low]:
        low -= 1
    while high < len(current) - 1 and current[high + 1] > current[high]:
        high += 1
    differential, current = differential[low:high + 1], current[low:high + 1]
    targets = bias * np.asarray(ratios, dtype=float)
    if targets.min() < current[0] or targets.max() > current[-1]:
        raise BenchError(f"the gate sweep sets side p from {current[0]:.3g} to {current[-1]:.3g} A, "
                         f"short of {targets.min():.3g} to {targets.max():.3g} A")
    return np.interp(targets, current, differential)


def law_span(swept, limit=CURRENT_PIN_LIMIT):
    """Pin levels about the crossing where every pair's |k| at the bias stays under the limit, half a step wider.

    Vk is at most 1.4 times its bias value over the ratios, so a pair's |k| still passes 0.8 inside.
    """
    level, _, currents = swept
    inside = np.ones(len(level), dtype=bool)
    for pair in mismatch.PAIRS:
        inside &= np.abs(pair_share(currents, pair)) < limit
    centre = int(np.argmin(np.abs(level - np.mean(mismatch.crossing_levels(swept)))))
    if not inside[centre]:
        raise BenchError("the pairs are not between their states at the crossing")
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(level) - 1 and inside[high + 1]:
        high += 1
    return on_grid(level[low] - CROSSING_STEP / 2, level[high] + CROSSING_STEP / 2, CURRENT_PIN_STEP)


def current_sweeps(chain, core, differentials, span):
    """Pair currents over the LO pin at each gate differential, outputs tied as in the fine sweep."""
    start, stop = span
    extra, head, tags = gate_forcing()
    extra.append(mismatch.TIE)
    saves = ["v(xdut.lop)", "v(xdut.lon)"] + [mismatch.id_vector(path) for signed in core.quad.values()
                                              for path, _ in signed]

    def deck(number, indices):
        control = head + [f"save {' '.join(saves)}"] + engaged(tags, True) + [NO_OP_ITERATION]
        for index in indices:
            control += [f"alter vsweep dc = {differentials[index]:.6f}",
                        f"dc vlo {start:.6f} {stop:.6f} {CURRENT_PIN_STEP:.6g}", f"write vk_law_{index}.raw"]
        chain.run(f"vk_law_{number}", chain.fixture(chain.held_lo(start), extra="\n".join(extra)),
                  "\n".join(control))

    groups = [list(range(len(differentials)))[number::CURRENT_DECKS] for number in range(CURRENT_DECKS)]
    with ThreadPoolExecutor(max_workers=CURRENT_DECKS) as pool:
        for job in [pool.submit(deck, number, indices) for number, indices in enumerate(groups) if indices]:
            job.result()

    sweeps = []
    for index in range(len(differentials)):
        sweep = mismatch.read_sweep(chain.work / f"vk_law_{index}.raw", core.quad)
        finished(sweep[0], start, stop, CURRENT_PIN_STEP)
        sweeps.append(sweep)
    return sweeps


def sweep_vk(sweeps):
    """Side current and Vk of each pair in each sweep, as arrays by pair."""
    points = {pair: ([], []) for pair in mismatch.PAIRS}
    for _, differential, currents in sweeps:
        for pair, (first, second) in mismatch.PAIRS.items():
            share, (vk, _, worst) = pair_tanh(differential, currents, pair, CURRENT_TANH_TOLERANCE, "a Vk law sweep")
            inside = np.abs(share) < TANH_LIMIT
            points[pair][0].append(float(np.mean((currents[first] + currents[second])[inside])))
            points[pair][1].append(vk)
    return {pair: (np.array(current), np.array(vk)) for pair, (current, vk) in points.items()}


def fit_vk_law(points, bias_index):
    """quad_vk_sub_v and quad_vk_power shared by the pairs, each pair taken about its own point at the bias.

    points maps each pair to its side currents and Vk, and bias_index picks the sweep at zero gate
    differential. Returns the two and the worst relative miss.
    """
    # The sinks hold the two sides' sum, so the sweep that puts side p at twice its bias leaves side n
    # with almost no current, where a pair has no Vk. Only points within the swept range are fitted.
    lowest = FIT_RATIO_FLOOR * min(CURRENT_RATIOS)
    ratios, measured, bias_vk = [], [], []
    for current, vk in points.values():
        ratio = current / current[bias_index]
        kept = ratio >= lowest
        ratios.append(ratio[kept])
        measured.append(vk[kept])
        bias_vk.append(np.full(np.count_nonzero(kept), vk[bias_index]))
    ratios, measured, bias_vk = (np.concatenate(values) for values in (ratios, measured, bias_vk))
    if len(ratios) < 2 * len(CURRENT_RATIOS) - 2:
        raise BenchError(f"only {len(ratios)} held-LO points lie within the Vk law's range")

    def miss(p):
        return model.vk_law(ratios, bias_vk, p[0], p[1]) / measured - 1

    # Vk at no current stays under every pair's Vk at the bias, so the law rises with the current
    ceiling = 0.98 * bias_vk.min()
    result = least_squares(miss, [0.6 * bias_vk.min(), 1.0],
                           bounds=([1e-3, POWER_RANGE[0]], [ceiling, POWER_RANGE[1]]))
    vk_sub, power = result.x
    return float(vk_sub), float(power), float(np.max(np.abs(miss(result.x))))


def vk_law(chain, core, swept):
    differentials = current_levels(chain.work, core)
    points = sweep_vk(current_sweeps(chain, core, differentials, law_span(swept)))
    vk_sub, power, worst = fit_vk_law(points, list(CURRENT_RATIOS).index(1.0))
    if worst > VK_LAW_TOLERANCE:
        raise BenchError(f"the Vk law misses the held-LO sweeps by {worst:.3f}, over {VK_LAW_TOLERANCE}")
    return {"quad_vk_sub_v": vk_sub, "quad_vk_power": power, "quad_vk_law_error": worst}


# LO AT THE QUAD GATES

def lo_drive(chain):
    stop = SETTLE + LO_PERIODS / LO_FREQUENCY
    control = f"save v(xdut.lop) v(xdut.lon)\ntran 1p {stop:.12g} 0 2p\nwrite lo_drive.raw"
    chain.run("lo_drive", chain.fixture(chain.running_lo()), control)
    plot = read_raw(chain.work / "lo_drive.raw")[0]
    time = trace(plot, plot.scale)
    if abs(time[-1] - stop) > 1e-12:
        raise BenchError(f"the LO transient stopped at {time[-1]:.4g} s")
    positive, negative = trace(plot, "v(xdut.lop)"), trace(plot, "v(xdut.lon)")
    difference, common = positive - negative, (positive + negative) / 2
    first = gain.tone_phasor(time, difference, LO_FREQUENCY, SETTLE, stop)
    third = gain.tone_phasor(time, difference, 3 * LO_FREQUENCY, SETTLE, stop)
    second = gain.tone_phasor(time, common, 2 * LO_FREQUENCY, SETTLE, stop)
    return {"lo_diff_1_v": abs(first), "lo_diff_3_v": abs(third),
            "lo_diff_3_deg": harmonic_phase_deg(third, first, 3),
            "lo_cm_v": gain.window_mean(time, common, SETTLE, stop, 1 / LO_FREQUENCY),
            "lo_cm_2_v": abs(second), "lo_cm_2_deg": harmonic_phase_deg(second, first, 2)}


# MEASURE

THIRD_ORDER = ("core_iip3_v", "law_iip3_v", "tc_g3_core_scale")


def measure(chain, third_order=True):
    """Every parameter at the chain's corner and seed.

    Without third_order the core map's levels are not swept, so the transconductor's a3 stays as its
    own law gives it and the THIRD_ORDER parameters are left out. Only a figure of the second order
    may be taken on such a card.
    """
    core = Core(chain)

    def held():
        point = core_deck(chain, core)
        figures = front_end(chain.work)
        figures.update(laws(chain.work, core, point))
        figures.update(tc_rf_scale(chain.work))
        figures.update(operating_figures(core, point))
        return figures

    # The held deck and the LO transient run beside the quad sweeps, the core map beside the fine sweep,
    # and the Vk law's two decks after them.
    with ThreadPoolExecutor(max_workers=2) as pool:
        held_job = pool.submit(lambda: {**held(), **lo_drive(chain)})
        search, swept = quad_search(chain, core)
        crossing = float(np.mean(mismatch.crossing_levels(swept)))
        with ThreadPoolExecutor(max_workers=1) as side:
            map_job = side.submit(core_map, chain, core, map_levels((search, swept)), crossing, third_order)
            figures = quad_switching(chain, core, swept)
            mapped = map_job.result()
        figures.update(vk_law(chain, core, swept))
        figures.update(held_job.result())
    if third_order:
        figures.update(core_cubic_scale(figures, mapped))
    # The core map is DC, so the RF scale comes after the core's a3 is matched to it.
    for side in SIDES:
        for order, unit in ((1, "s"), (2, "a_per_v2"), (3, "a_per_v3")):
            figures[f"tc_g{order}_{side}_{unit}"] *= figures["tc_rf_scale"]
    names = [name for name in NAMES if third_order or name not in THIRD_ORDER]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return {name: float(figures[name]) for name in names}


def write_table(path, figures, corner):
    lines = ["# Block parameters", "",
             f"These were measured at {corner} on decks of the whole capsiro_i, with the mixer core as simulated "
             "by the chain bench.", "",
             "| Name | Value | Unit | Meaning |", "|---|---|---|---|"]
    lines += [f"| {name} | {figures[name]:.5g} | {unit} | {meaning} |" for name, unit, meaning in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    chain = ChainDecks.from_environment("blocks bench")
    began = time.monotonic()
    try:
        figures = measure(chain)
    except (BenchError, chainbench.BenchError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1

    status = print_figures(figures, NAMES, "blocks bench")
    if status == 0:
        corner = os.environ.get("SIGNOFF_CORNER", "this corner")
        if os.environ.get("SIGNOFF_SEED"):
            corner += f", mismatch seed {os.environ['SIGNOFF_SEED']}"
        write_table(chain.work / "blocks.md", figures, corner)
        print(f"blocks bench took {time.monotonic() - began:.0f} s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(cputime.run(main))
