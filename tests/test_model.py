import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from capsiro import gain, model

CASE = json.loads((Path(__file__).parent / "cases" / "model_blocks.json").read_text())
OFFSET = 10e6
RF = model.LO_FREQUENCY + OFFSET

needs_tools = pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                                 reason="openvaf and ngspice are needed")


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    return model.ModelDecks(work, model.compile_model(work), CASE)


# SOURCE

def test_source_is_continuous_time():
    text = model.SOURCE.read_text()
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "above", "last_crossing"):
        assert not re.search(rf"\b{word}\s*\(", text), word


# GAIN

def drive_amplitude(power_dbm):
    """Transconductor signal current a side for a tone at RF, from the card alone."""
    front = (CASE["input_gain"] * abs(model.bandpass(1, CASE["input_f0_hz"], CASE["input_q"], RF))
             * abs(model.bandpass(CASE["lna_gain"], CASE["lna_f0_hz"], CASE["lna_q"], RF))
             * abs(model.bandpass(CASE["balun_gain"], CASE["balun_f0_hz"], CASE["balun_q"], RF)))
    emf = 2 * gain.available_amplitude(power_dbm)
    return CASE["tc_g1_p_s"] * front * emf / 2


def test_hand_gain_formula_parts():
    # balanced card, no LO third: the switching fundamental of a hard-driven tanh nears 4/pi
    hard = dict(CASE, lo_diff_3_v=0.0, lo_diff_1_v=5.0)
    assert model.switching_fundamental(hard, 0.03) == pytest.approx(4 / np.pi, rel=2e-3)


@needs_tools
def test_model_gain_matches_hand(decks):
    measured = model.one_tone_gain(decks, "hand", OFFSET, -45.0, periods=2)
    assert measured == pytest.approx(model.small_signal_gain_db(CASE, RF, OFFSET), abs=0.1)


# CLIP

def source_node_fundamental(amplitude, periods=30, steps=256):
    """Fundamental of the quad side current for a drive I0 + A cos, from the node equation alone (RK4)."""
    current, width = CASE["quad_p_a"], CASE["clip_width_a"]
    capacitance, conductance = CASE["source_c_p_f"], CASE["source_g_p_s"]
    omega = 2 * np.pi * RF
    step = 2 * np.pi / omega / steps

    def quad(u):
        x = conductance * u / width
        return width * (max(x, 0) + np.log1p(np.exp(-abs(x))))

    def slope(t, u):
        return (current + amplitude * np.cos(omega * t) - quad(u)) / capacitance

    u, t, last = current / conductance, 0.0, []
    for index in range(periods * steps):
        k1 = slope(t, u)
        k2 = slope(t + step / 2, u + step / 2 * k1)
        k3 = slope(t + step / 2, u + step / 2 * k2)
        k4 = slope(t + step, u + step * k3)
        u, t = u + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4), t + step
        if index >= (periods - 1) * steps - 1 and len(last) < steps:
            last.append((t, quad(u)))
    times, side = np.array(last).T
    return abs(2 * np.mean(side * np.exp(-1j * omega * times)))


def compression_db(power_dbm):
    amplitude = drive_amplitude(power_dbm)
    small = source_node_fundamental(amplitude * 1e-3) / 1e-3
    return 20 * np.log10(small / source_node_fundamental(amplitude))


def test_clip_onset_sits_at_the_quad_current():
    # The drive equals the quad current at the onset. Past it the node's charge balance holds the
    # side current's mean, so the fundamental compresses gradually, 1 dB about 4 dB higher.
    onset = 20 * np.log10(CASE["quad_p_a"] / drive_amplitude(0.0))
    assert compression_db(onset - 1) < 0.01
    assert compression_db(onset + 2) > 0.1
    assert compression_db(onset + 5) > 1.0


@needs_tools
def test_model_compresses_where_the_clip_puts_it(decks):
    onset = 20 * np.log10(CASE["quad_p_a"] / drive_amplitude(0.0))
    levels = np.arange(onset, onset + 8, 0.25)
    expected = np.array([compression_db(level) for level in levels])
    one_db = levels[np.argmax(expected >= 1.0)]
    small = model.one_tone_gain(decks, "clip_ref", OFFSET, one_db - 20, periods=2)
    at_point = model.one_tone_gain(decks, "clip", OFFSET, one_db, periods=2)
    assert small - at_point == pytest.approx(compression_db(one_db), abs=0.15)


# TWO TONES
# Every law linear but the transconductor's, and a hard-switched LO with no harmonics, so the
# quad only commutates and the products at the IF are those of the gates' law.

KNOWN = dict(CASE, tc_g3_p_a_per_v3=-0.03, tc_g3_n_a_per_v3=-0.03, quad_vk_sub_v=CASE["quad_vk_12_v"],
             lo_diff_1_v=0.6, lo_diff_3_v=0.0, lo_cm_2_v=0.0)


def front_gain(card, frequency):
    """Transconductor gates' differential over the source EMF."""
    return (card["input_gain"] * abs(model.bandpass(1, card["input_f0_hz"], card["input_q"], frequency))
            * abs(model.bandpass(card["lna_gain"], card["lna_f0_hz"], card["lna_q"], frequency))
            * abs(model.bandpass(card["balun_gain"], card["balun_f0_hz"], card["balun_q"], frequency)))


def available_dbm(emf):
    return 10 * np.log10((emf / 2) ** 2 / (2 * gain.SOURCE_RESISTANCE)) + 30


def lo_means(card):
    """LO-cycle means and fundamentals of each pair's switching, tanh((v - offset) / Vk)."""
    phase, differential = model.lo_waveform(card)
    means, fundamentals = [], []
    for pair in ("12", "34"):
        k = np.tanh((differential - card[f"quad_offset_{pair}_v"]) / card[f"quad_vk_{pair}_v"])
        means.append(np.mean(k))
        fundamentals.append(abs(2 * np.mean(k * np.exp(-1j * phase))))
    return means, fundamentals


@pytest.fixture(scope="module")
def known_decks(tmp_path_factory):
    def build(name, card):
        work = tmp_path_factory.mktemp(name)
        return model.ModelDecks(work, model.compile_model(work), card)
    return build


@needs_tools
def test_iip3_of_a_cubic_transconductor(known_decks):
    # Each side's gate carries half the differential, so the side amplitude at the intercept is
    # sqrt(4/3 g1 / |g3|), referred to the EMF through the front end at the tones' centre.
    side = np.sqrt(4 / 3 * KNOWN["tc_g1_p_s"] / abs(KNOWN["tc_g3_p_a_per_v3"]))
    centre = model.LO_FREQUENCY + (model.TONE_LOW + model.TONE_HIGH) / 2
    expected = available_dbm(2 * side / front_gain(KNOWN, centre))
    result = model.intercept_pair(known_decks("cubic", KNOWN), 3, model.IIP3_LEVELS)
    assert result["slope"] == pytest.approx(3.0, abs=0.05)
    assert result["intercept_dbm"] == pytest.approx(expected, abs=0.2)
    assert result["intercept_low_dbm"] == pytest.approx(expected, abs=0.2)


@needs_tools
def test_iip2_of_a_quad_offset(known_decks):
    # A square law puts g2 a^2 / 4 at the tone spacing on both sides alike, and only the pairs'
    # unequal LO-cycle means pass it to the IF. The tones reach the IF through the fundamental
    # of the switching and the source node's divider.
    card = dict(KNOWN, tc_g3_p_a_per_v3=0.0, tc_g3_n_a_per_v3=0.0, tc_g2_p_a_per_v2=0.04,
                tc_g2_n_a_per_v2=0.04, quad_offset_12_v=5e-3, quad_offset_34_v=-5e-3)
    centre = model.LO_FREQUENCY + (model.TONE_LOW + model.TONE_HIGH) / 2
    omega = 2 * np.pi * centre
    divider = abs(card["source_g_p_s"] / (card["source_g_p_s"] + 1j * omega * card["source_c_p_f"]))
    means, fundamentals = lo_means(card)
    gate = (2 * card["tc_g1_p_s"] * divider * np.mean(fundamentals)
            / (card["tc_g2_p_a_per_v2"] * abs(means[1] - means[0])))
    expected = available_dbm(gate / front_gain(card, centre))
    result = model.intercept_pair(known_decks("offset", card), 2, model.IIP3_LEVELS)
    assert result["slope"] == pytest.approx(2.0, abs=0.05)
    assert result["intercept_dbm"] == pytest.approx(expected, abs=0.2)


# AGREEMENT

def test_model_two_db_low_reads_two_db():
    figures = model.agreement(28.0, 30.0)
    assert figures["gain_error_db"] == pytest.approx(2.0)
    assert figures["gain_error_signed_db"] == pytest.approx(-2.0)
    assert figures["gain_error_db"] > 1


def test_one_db_point_interpolates():
    levels = [-30, -28, -26, -24]
    gains = [30.0, 29.8, 29.4, 28.6]
    assert model.one_db_point(levels, gains, 30.0) == pytest.approx(-25.0)


def test_one_db_point_needs_a_bracket():
    with pytest.raises(gain.MeasurementError):
        model.one_db_point([-30, -28], [30.0, 29.9], 30.0)


def test_compression_reads_a_point_just_above_the_limit(monkeypatch):
    # cubic law whose gain is 1 dB under its -45 dBm gain at -31 dBm, just above the -32 dBm limit
    def amplitude_squared(level):
        return gain.available_amplitude(level) ** 2

    drop = 10 ** (-1 / 20)
    ratio = (1 - drop) / (0.75 * (amplitude_squared(-31.0) - drop * amplitude_squared(-45.0)))
    calls = []

    def cubic_gain(decks, name, offset, power_dbm, settle, periods):
        calls.append(power_dbm)
        return 30.0 + 20 * np.log10(1 - 0.75 * ratio * amplitude_squared(power_dbm))

    monkeypatch.setattr(model, "one_tone_gain", cubic_gain)
    result = model.compression(None)
    assert result["p1db_dbm"] == pytest.approx(-31.0, abs=0.02)
    assert min(calls) == -45.0
    assert max(calls) <= -29.0
    assert len(calls) == len(set(calls)) <= 6
    # the point is read between the same two levels as on a sweep of every level
    assert {-32.0, -31.0} <= set(result["levels"])


@pytest.mark.parametrize("point", [-38.4, -31.0, -24.3, -12.6])
def test_compression_search_brackets_the_point_as_every_level_would(monkeypatch, point):
    # a clip that compresses faster than a cubic law, so the prediction runs past the point
    def clipped_gain(decks, name, offset, power_dbm, settle, periods):
        return 30.0 - 10 ** ((power_dbm - point) / 5)

    monkeypatch.setattr(model, "one_tone_gain", clipped_gain)
    result = model.compression(None)
    levels = np.array(model.COMPRESSION_LEVELS)
    gains = [clipped_gain(None, "", 0, level, 0, 0) for level in levels]
    every = model.one_db_point(levels, gains, gains[0])
    assert result["p1db_dbm"] == pytest.approx(every, abs=1e-12)
    assert len(result["levels"]) < len(levels) / 2


def test_compression_that_never_reaches_1_db_fails(monkeypatch):
    monkeypatch.setattr(model, "one_tone_gain", lambda *arguments: 30.0)
    with pytest.raises(gain.MeasurementError):
        model.compression(None)


# VK LAW

def test_vk_law_is_bounded_as_the_side_current_falls():
    ratios = np.array([0.0, 1e-12, 0.1, 1.0, 2.0])
    vk = model.vk_law(ratios, 0.127, 0.081, 0.93)
    assert vk[0] == pytest.approx(0.081) and vk[1] == pytest.approx(0.081, rel=1e-6)
    assert vk[3] == pytest.approx(0.127)
    assert np.all(np.diff(vk) >= 0)
    assert model.vk_slope(dict(quad_vk_12_v=0.127, quad_vk_sub_v=0.081, quad_vk_power=0.93), "12") \
        == pytest.approx(0.93 * 0.046 / 0.127)


# CARD

def test_card_from_a_blocks_table(tmp_path):
    table = tmp_path / "blocks.md"
    rows = "\n".join(f"| {name} | {value:.5g} | unit | meaning |" for name, value in CASE.items())
    table.write_text(f"# Block parameters\n\n| Name | Value | Unit | Meaning |\n|---|---|---|---|\n{rows}\n")
    read = model.read_table(table)
    assert read == pytest.approx(CASE)
    assert "quad_vk_sub=0.02" in model.card(read)


def test_card_fails_on_a_missing_parameter():
    partial = dict(CASE)
    del partial["clip_width_a"]
    with pytest.raises(model.BenchError):
        model.card(partial)


# BENCH DECKS

class StoppedChain:
    """Records the control of the first deck and stops there."""

    work = Path("/nonexistent")

    def __init__(self):
        self.controls = []

    def fixture(self, lo, rf="", extra=""):
        return "\n".join((lo, rf, extra))

    def running_lo(self):
        return "vlo losrc 0 dc 0"

    def run(self, name, body, control):
        self.controls.append(control)
        raise model.BenchError("stopped")


def test_transistor_gain_takes_one_if_period_of_the_chain_bench():
    from capsiro import chainbench, modelbench
    chain = StoppedChain()
    with pytest.raises(model.BenchError):
        modelbench.transistor_gain(chain)
    step, stop, start, largest = (float(value) for value in
                                  re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", chain.controls[0], re.M).groups())
    assert step == largest == chainbench.STEP
    assert stop == pytest.approx(chainbench.SETTLE + chainbench.WINDOW)
    assert chainbench.SETTLE - 2e-9 < start < chainbench.SETTLE
    assert chainbench.WINDOW * modelbench.GAIN_OFFSET == pytest.approx(1.0)


def test_iip2_bench_builds_without_the_core_map(monkeypatch):
    from capsiro import modelbench
    asked = []

    def build(chain, third_order=True):
        asked.append(third_order)
        raise model.BenchError("stopped")

    monkeypatch.setattr(modelbench, "build", build)
    for bench in ("iip2", "iip3"):
        with pytest.raises(model.BenchError):
            modelbench.BENCHES[bench](None)
    assert asked == [False, True]
