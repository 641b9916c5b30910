import numpy as np
import pytest

from capsiro import gain, linearity
from capsiro.linearity import LinearityError, compare, p1db, reference_figures

LEVELS = (-45.0, -30.0, -27.0, -24.0, -21.0)


def cubic_gain_db(levels_dbm, ratio=458.0):
    """Gain of y = x - ratio x^3 driven by a tone of the available amplitude at each level."""
    amplitude = np.array([gain.available_amplitude(level) for level in levels_dbm])
    return 20 * np.log10(1 - 0.75 * ratio * amplitude**2)


# P1DB

def test_p1db_on_a_straight_segment():
    gains = (30.0, 30.0, 30.0, 28.5, 27.0)
    assert p1db(LEVELS, gains) == pytest.approx(-25.0, abs=1e-12)


def test_p1db_ignores_the_order_of_the_levels():
    gains = (30.0, 30.0, 30.0, 28.5, 27.0)
    order = [3, 0, 4, 2, 1]
    assert p1db([LEVELS[i] for i in order], [gains[i] for i in order]) == pytest.approx(-25.0, abs=1e-12)


def test_p1db_of_a_cubic_law():
    # Closed form for the cubic, with the drop taken from the gain at the lowest level as in the bench.
    ratio = 458.0
    levels = np.arange(-45.0, -21.0, 0.25)
    reference = 1 - 0.75 * ratio * gain.available_amplitude(levels[0]) ** 2
    amplitude = np.sqrt((1 - 10 ** (-1 / 20) * reference) / (0.75 * ratio))
    exact = 10 * np.log10(amplitude**2 / (2 * gain.SOURCE_RESISTANCE)) + 30
    assert p1db(levels, cubic_gain_db(levels, ratio)) == pytest.approx(exact, abs=0.01)


def test_p1db_takes_the_first_crossing_after_expansion():
    gains = (30.0, 30.3, 29.5, 28.9, 28.0)
    assert p1db(LEVELS, gains) == pytest.approx(-27 + 3 * 0.5 / 0.6, abs=1e-12)


def test_p1db_fails_when_no_level_brackets_the_drop():
    with pytest.raises(LinearityError, match="brackets"):
        p1db(LEVELS, (30.0, 29.9, 29.7, 29.4, 29.1))


def test_p1db_between_the_small_signal_level_and_the_first_step():
    assert p1db(LEVELS, (30.0, 28.0, 27.0, 26.0, 25.0)) == pytest.approx(-45 + 15 * 0.5, abs=1e-12)


def test_p1db_fails_on_a_missing_gain():
    with pytest.raises(LinearityError, match="NaN"):
        p1db(LEVELS, (30.0, 30.0, np.nan, 28.5, 27.0))


def test_p1db_fails_on_a_repeated_level():
    with pytest.raises(LinearityError, match="repeat"):
        p1db((-45.0, -27.0, -27.0), (30.0, 29.5, 28.5))


# FIGURES

def test_reference_figures_carry_every_printed_name():
    gains = dict(zip(LEVELS, (30.86, 30.80, 30.47, 29.64, 28.40)))
    figures = reference_figures(gains, {"iip3_dbm": -14.4, "im3_dbc": -61.2})
    assert set(figures) == set(linearity.FIGURES)
    assert figures["gain_db"] == 30.86
    assert figures["gain_m24_db"] == 29.64
    assert figures["p1db_dbm"] == pytest.approx(-27 + 3 * (1 - 0.39) / (1.22 - 0.39))


def test_stimuli_match_the_two_tone_bench():
    assert linearity.TONE_OFFSETS == (10e6, 12e6)
    assert linearity.TONE_DBM == -45.0
    assert linearity.SMALL_SIGNAL_DBM == -45.0
    assert linearity.COMPRESSION_WINDOW * linearity.COMPRESSION_OFFSET == pytest.approx(1.0)


# COMPARISON

def test_compare_on_a_model_two_db_low():
    transistor = {"iip3_dbm": -14.4, "p1db_dbm": -24.8}
    model = {"iip3_dbm": -16.4, "p1db_dbm": -26.8}
    result = compare(transistor, model)
    assert result["iip3_difference_db"] == pytest.approx(2.0)
    assert result["iip3_difference_signed_db"] == pytest.approx(-2.0)
    assert result["p1db_difference_db"] == pytest.approx(2.0)
    assert result["p1db_difference_signed_db"] == pytest.approx(-2.0)


def test_compare_on_a_model_two_db_high():
    result = compare({"iip3_dbm": -14.4, "p1db_dbm": -24.8}, {"iip3_dbm": -12.4, "p1db_dbm": -22.8})
    assert result["iip3_difference_signed_db"] == pytest.approx(2.0)
    assert result["p1db_difference_db"] == pytest.approx(2.0)


@pytest.mark.parametrize("model", [{"iip3_dbm": -16.4}, {"iip3_dbm": -16.4, "p1db_dbm": np.nan}])
def test_compare_fails_on_a_missing_figure(model):
    with pytest.raises(LinearityError, match="model has no finite p1db_dbm"):
        compare({"iip3_dbm": -14.4, "p1db_dbm": -24.8}, model)


def test_gate_figures_refer_the_gates_im3_to_the_input():
    figures = linearity.gate_figures({"fundamental": -30.0, "im3": -90.0}, tone_dbm=-45.0)
    assert figures["gate_im3_dbc"] == pytest.approx(-60.0)
    assert figures["gate_iip3_dbm"] == pytest.approx(-15.0)
