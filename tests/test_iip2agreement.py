import numpy as np
import pytest

from capsiro import iip2agreement, twotone
from capsiro.iip2agreement import AgreementError, compare, report

TRANSISTOR = {"iip2_dbm": 19.6, "gain_db": 31.4, "im2_over_floor_db": 31.9}


def modelled(iip2_dbm):
    return {"iip2_dbm": iip2_dbm, "gain_db": 31.0, "im2_over_floor_db": 45.0}


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# DIFFERENCE

def test_a_model_four_db_high():
    figures = compare(TRANSISTOR, modelled(23.6))
    assert figures["iip2_difference_db"] == pytest.approx(4.0)
    assert figures["iip2_difference_signed_db"] == pytest.approx(4.0)
    assert figures["iip2_dbm"] == 19.6
    assert figures["model_iip2_dbm"] == 23.6


def test_a_model_four_db_low():
    figures = compare(TRANSISTOR, modelled(15.6))
    assert figures["iip2_difference_db"] == pytest.approx(4.0)
    assert figures["iip2_difference_signed_db"] == pytest.approx(-4.0)


def test_the_magnitude_is_printed_with_the_sign_beside_it(capsys):
    assert report(TRANSISTOR, modelled(15.6)) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == set(iip2agreement.FIGURES)
    assert figures["iip2_difference_db"] == pytest.approx(4.0)
    assert figures["iip2_difference_signed_db"] == pytest.approx(-4.0)


# MISSING FIGURES

@pytest.mark.parametrize("side", ["transistor", "model"])
@pytest.mark.parametrize("value", [None, np.nan, np.inf])
def test_a_missing_iip2_fails(side, value):
    transistor, model = dict(TRANSISTOR), modelled(23.6)
    values = transistor if side == "transistor" else model
    if value is None:
        del values["iip2_dbm"]
    else:
        values["iip2_dbm"] = value
    with pytest.raises(AgreementError, match=f"{side} has no finite iip2_dbm"):
        compare(transistor, model)


def test_a_missing_figure_prints_nothing_and_fails(capsys):
    assert report(TRANSISTOR, {"gain_db": 31.0, "im2_over_floor_db": 45.0}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model has no finite iip2_dbm" in captured.err


# MEASUREMENT

def test_the_model_reads_the_two_tone_benchs_record():
    """A model output holding a fundamental and an IM2 of known levels reads back through twotone's own code."""

    class Decks:
        def run(self, name, tones, stop, start=0.0):
            self.tones, self.stop, self.start = tones, stop, start
            time = np.linspace(start, stop, 70001)
            output = (0.01 * np.cos(2 * np.pi * twotone.LOW_OFFSET * time)
                      + 0.01 * np.cos(2 * np.pi * twotone.HIGH_OFFSET * time)
                      + 1e-5 * np.cos(2 * np.pi * (twotone.HIGH_OFFSET - twotone.LOW_OFFSET) * time)
                      + 1e-8 * np.cos(2 * np.pi * twotone.FLOOR_OFFSETS[0] * time))
            return time, output

    decks = Decks()
    figures = twotone.intercepts(iip2agreement.model_levels(decks))
    assert [power for _, power in decks.tones] == [twotone.TONE_DBM] * 2
    assert [frequency - 2140e6 for frequency, _ in decks.tones] == pytest.approx([10e6, 12e6])
    assert decks.stop == pytest.approx(twotone.SETTLE + twotone.RECORD)
    assert figures["im2_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(twotone.TONE_DBM + 60.0, abs=0.01)
