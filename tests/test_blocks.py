import numpy as np
import pytest

from capsiro.blocks import (NAMES, PARAMETERS, BenchError, bandpass, bandpass_error_db, clip_region, crossing,
                            crossing_span, fine_span, fit_beta, fit_bandpass, fit_softplus, fit_tanh, fit_vk_law,
                            harmonic_phase_deg, law_span, map_levels, quad_side_current, softplus, symmetric_span,
                            taylor)
from capsiro.rawfile import Plot

BAND = np.linspace(2.0e9, 2.3e9, 121)


# BANDPASS

@pytest.mark.parametrize("peak, centre, q", [(2.5, 2.14e9, 3.0), (1.26, 1.88e9, 1.6), (3.1, 0.98e9, 0.15)])
def test_bandpass_fit_returns_known_stage(peak, centre, q):
    fitted = fit_bandpass(BAND, bandpass(BAND, peak, centre, q))
    assert fitted == pytest.approx((peak, centre, q), rel=1e-4)
    assert bandpass_error_db(BAND, bandpass(BAND, peak, centre, q), fitted) < 1e-4


def test_bandpass_error_reads_a_known_step_in_band():
    magnitude = bandpass(BAND, 2.0, 2.14e9, 4.0)
    stepped = np.where((BAND > 2.13e9) & (BAND < 2.15e9), magnitude * 10 ** (0.5 / 20), magnitude)
    assert bandpass_error_db(BAND, stepped, (2.0, 2.14e9, 4.0)) == pytest.approx(0.5)


def test_bandpass_fit_refuses_a_zero_magnitude():
    with pytest.raises(BenchError):
        fit_bandpass(BAND, np.zeros_like(BAND))


# TAYLOR COEFFICIENTS

def test_taylor_returns_coefficients_of_a_known_polynomial():
    x = np.linspace(-0.1, 0.1, 41)
    y = 3e-3 + 37e-3 * x + 0.15 * x**2 - 0.05 * x**3 + 0.4 * x**5
    coefficients, residual = taylor(x, y)
    assert coefficients == pytest.approx([3e-3, 37e-3, 0.15, -0.05], rel=1e-6)
    assert residual < 1e-9


def test_taylor_pads_a_low_degree_fit():
    x = np.linspace(-1, 1, 21)
    coefficients, _ = taylor(x, 2 + x, degree=1)
    assert coefficients == pytest.approx([2, 1, 0, 0], abs=1e-12)


def test_taylor_refuses_too_few_points():
    with pytest.raises(BenchError):
        taylor(np.linspace(-1, 1, 8), np.linspace(0, 1, 8), degree=7)


def test_symmetric_span_stops_at_the_nearer_invalid_point():
    valid = np.array([False, True, True, True, True, True, True, False, True])
    assert symmetric_span(valid, 4) == 2
    assert symmetric_span(np.ones(9, dtype=bool), 4) == 4


# QUAD AND CLIP

@pytest.mark.parametrize("offset", [-3.7e-3, 0.0, 2.1e-3])
def test_tanh_fit_returns_known_slope_and_offset(offset):
    differential = np.arange(-0.3, 0.3, 2e-3) + 0.4e-3
    vk, found, worst = fit_tanh(differential, np.tanh((differential - offset) / 0.127))
    assert vk == pytest.approx(0.127, rel=1e-6)
    assert found == pytest.approx(offset, abs=1e-8)
    assert worst < 1e-8


@pytest.mark.parametrize("offset", [-3.7e-3, 0.0, 2.1e-3])
def test_crossing_between_coarse_points(offset):
    differential = np.arange(-0.3, 0.3, 12e-3) + 0.4e-3
    assert crossing(differential, np.tanh((differential - offset) / 0.127)) == pytest.approx(offset, abs=1e-7)


def test_crossing_of_a_sweep_that_never_crosses_fails():
    differential = np.linspace(-0.1, 0.1, 11)
    with pytest.raises(BenchError):
        crossing(differential, np.full(11, 0.5))


def test_tanh_fit_holds_the_offset_at_the_crossing():
    # a law sharper than tanh on one side only, so a free fit would pull its offset off the crossing
    differential = np.arange(-0.2, 0.2, 6e-3) + 1e-3
    u = (differential - 1.5e-3) / 0.12
    share = np.tanh(u + 0.1 * np.maximum(u, 0) ** 3)
    vk, offset, _ = fit_tanh(differential, np.clip(share, -1, 1))
    assert offset == pytest.approx(1.5e-3, abs=1e-6)
    assert 0.08 < vk < 0.12


def test_tanh_fit_refuses_a_sweep_outside_the_crossing():
    differential = np.linspace(0.5, 0.6, 20)
    with pytest.raises(BenchError):
        fit_tanh(differential, np.tanh(differential / 0.05))


def test_softplus_fit_returns_known_width():
    x = np.linspace(-20e-6, 290e-6, 19)
    width, residual = fit_softplus(x, softplus(x, 18.8e-6))
    assert width == pytest.approx(18.8e-6, rel=1e-6)
    assert residual < 1e-9


def test_clip_region_walks_down_to_the_least_positive_current():
    quad = np.array([-2e-6, 1e-6, 6e-6, 20e-6, 100e-6, 300e-6, 600e-6, 800e-6])
    x = quad - 1e-6
    assert list(clip_region(x, quad, 6)) == [1, 2, 3, 4, 5]
    assert list(clip_region(x[::-1], quad[::-1], 1)) == [2, 3, 4, 5, 6]


def test_backward_quad_finger_counts_negative():
    plot = Plot(name="dc", scale="v(v-sweep)", vectors={
        "v(v-sweep)": np.array([0.0, 1.0]),
        "v(ifn)": np.array([1.3, 1.3]), "v(xdut.xmix.sp)": np.array([0.8, 1.5]),
        "i(@m.a[id])": np.array([5e-4, 2e-5]), "i(@m.b[id])": np.array([1e-4, 1e-5])})
    current = quad_side_current(plot, [("a", "ifn"), ("b", "ifn")], "sp")
    assert current == pytest.approx([6e-4, -3e-5])


def test_harmonic_phase_is_wrapped():
    first = np.exp(1j * np.radians(100))
    third = np.exp(1j * np.radians(350))
    assert harmonic_phase_deg(third, first, 3) == pytest.approx(50)
    assert harmonic_phase_deg(np.exp(1j * np.radians(10)), first, 2) == pytest.approx(170)


def test_every_parameter_has_a_unit_that_its_name_ends_in():
    assert len(set(NAMES)) == len(NAMES)
    suffixes = {"Hz": "_hz", "dB": "_db", "S": "_s", "V": "_v", "A": "_a", "F": "_f", "ohm": "_ohm",
                "deg": "_deg", "1/V": "_per_v", "1/V2": "_per_v2", "A/V2": "_a_per_v2", "A/V3": "_a_per_v3"}
    for name, unit, _ in PARAMETERS:
        if unit in suffixes:
            assert name.endswith(suffixes[unit]), name


def test_beta_from_a_known_split():
    differential = np.linspace(-0.4, 0.4, 201)
    u = (differential - 0.002) / 0.12
    split = np.tanh(u) - 0.4 * u / np.cosh(u) ** 2
    assert fit_beta(differential, split, 0.12, 0.002) == pytest.approx(0.4, rel=1e-6)


def test_core_map_of_the_law_itself_gives_the_law_intercept():
    import json
    from pathlib import Path
    from capsiro import blocks
    card = json.loads((Path(__file__).parent / "cases" / "model_blocks.json").read_text())
    card.update(quad_vk_12_v=0.127, quad_vk_34_v=0.127, lo_diff_1_v=0.3, lo_diff_3_v=0.006,
                quad_vk_sub_v=0.081, quad_vk_power=0.93, tc_g3_p_a_per_v3=-3.3e-3, tc_g3_n_a_per_v3=-3.3e-3)
    levels = np.linspace(-0.4, 0.4, 13)
    first, third = blocks.law_coefficients(card, levels)
    core, law = blocks.core_intercepts(card, (levels, first, third))
    assert core == pytest.approx(law, rel=1e-9)
    assert 0.1 < core < 10


@pytest.mark.parametrize("vk_sub, power", [(0.081, 0.93), (0.07, 0.5), (0.05, 1.6)])
def test_vk_law_fit_returns_a_known_law(vk_sub, power):
    from capsiro import model
    ratios = np.array([0.1, 0.2, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0])
    points = {}
    for pair, bias_current, bias_vk in (("q12", 564e-6, 0.127), ("q34", 570e-6, 0.129)):
        currents = bias_current * (ratios if pair == "q12" else ratios[::-1] * 0.9 + 0.1)
        currents[5] = bias_current
        points[pair] = (currents, model.vk_law(currents / bias_current, bias_vk, vk_sub, power))
    found_sub, found_power, worst = fit_vk_law(points, 5)
    assert found_sub == pytest.approx(vk_sub, rel=1e-5)
    assert found_power == pytest.approx(power, rel=1e-5)
    assert worst < 1e-6


def test_vk_law_fit_leaves_out_a_side_with_no_current():
    from capsiro import model
    ratios = np.array([0.1, 0.2, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0])
    points = {"q12": (564e-6 * ratios, model.vk_law(ratios, 0.127, 0.081, 0.93))}
    mirrored = 2.0 - ratios          # sides that sum to a constant, side n at zero when p is at twice
    vk = model.vk_law(mirrored, 0.129, 0.081, 0.93)
    vk[-1] = 0.5 * 0.081             # a pair with no current has no Vk to fit
    points["q34"] = (570e-6 * mirrored, vk)
    found_sub, found_power, worst = fit_vk_law(points, 5)
    assert found_sub == pytest.approx(0.081, rel=1e-5)
    assert worst < 1e-6


def test_core_cubic_scale_returns_a_known_scale():
    import json
    from pathlib import Path
    from capsiro import blocks as blocks_module
    card = json.loads((Path(__file__).parent / "cases" / "model_blocks.json").read_text())
    for side in ("p", "n"):
        card[f"tc_g3_{side}_a_per_v3"] = -0.06     # an intercept near 0.3 V with the card's g1
    levels = np.linspace(-1.2, 1.2, 25) * card["lo_diff_1_v"]
    doubled = dict(card)
    for side in ("p", "n"):
        doubled[f"tc_g3_{side}_a_per_v3"] = 2.5 * card[f"tc_g3_{side}_a_per_v3"]
    mapped = (levels, *blocks_module.law_coefficients(doubled, levels))
    result = blocks_module.core_cubic_scale(card, mapped)
    assert result["tc_g3_core_scale"] == pytest.approx(2.5, rel=1e-3)
    assert result["tc_g3_p_a_per_v3"] == pytest.approx(2.5 * card["tc_g3_p_a_per_v3"], rel=1e-3)
    assert result["law_iip3_v"] > result["core_iip3_v"]


# PIN SEARCH

def held_pin(level, centre=1.32, offsets=(0.0, 0.0)):
    """A limiting LO buffer's differential at the quad gates, and pairs that switch by tanh of it."""
    differential = 0.55 * np.tanh((np.asarray(level, dtype=float) - centre) / 0.06)
    currents = {}
    for (first, second), offset in zip((("q1", "q2"), ("q3", "q4")), offsets):
        share = np.tanh((differential - offset) / 0.127)
        currents[first], currents[second] = 290e-6 * (1 + share), 290e-6 * (1 - share)
    return differential, currents


def test_crossing_span_reaches_past_the_map_swing():
    level = np.arange(0, 2.65, 0.1)
    differential, currents = held_pin(level)
    start, stop = crossing_span((level, differential, currents))
    assert held_pin(start)[0] <= -0.4 and held_pin(stop)[0] >= 0.4
    assert stop - start < 0.45


def test_fine_span_ends_outside_the_fit_limit():
    level = np.arange(1.1, 1.5, 0.01)
    differential, currents = held_pin(level, offsets=(4e-3, -4e-3))
    start, stop = fine_span(level, currents)
    ends = held_pin([start, stop], offsets=(4e-3, -4e-3))[1]
    for first, second in (("q1", "q2"), ("q3", "q4")):
        share = (ends[first] - ends[second]) / (ends[first] + ends[second])
        assert share[0] < -0.8 and share[1] > 0.8
    assert stop - start < 0.1


def test_law_span_covers_a_vk_forty_percent_wider():
    level = np.arange(1.1, 1.5, 0.01)
    differential, currents = held_pin(level)
    start, stop = law_span((level, differential, currents))
    ends = 0.55 * np.tanh((np.array([start, stop]) - 1.32) / 0.06)
    assert np.all(np.abs(np.tanh(ends / (1.4 * 0.127))) > 0.8)


def test_map_levels_spread_the_differential_over_the_swing():
    search = np.arange(0, 2.65, 0.1)
    fine = np.arange(1.2, 1.44, 0.01)
    sweeps = [(level, *held_pin(level)) for level in (search, fine)]
    levels = map_levels(sweeps)
    assert len(levels) == 11 and np.all(np.diff(levels) > 0)
    reached = held_pin(levels)[0]
    assert reached[0] == pytest.approx(-0.4, abs=0.01) and reached[-1] == pytest.approx(0.4, abs=0.01)
