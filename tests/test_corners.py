import math

import numpy as np
import pytest

from capsiro.corners import CORNERS, CornerError, worst_corner


@pytest.mark.parametrize("order", [1, -1])
def test_min_limit_picks_the_least(order):
    figures = dict(list(zip(CORNERS, [24.1, 19.5, 18.2, 26.0]))[::order])
    assert worst_corner(figures, "min") == ("ss_085C_1v70", 18.2)


@pytest.mark.parametrize("order", [1, -1])
def test_max_limit_picks_the_most(order):
    figures = dict(list(zip(CORNERS, [5.9, 6.4, 7.3, 5.1]))[::order])
    assert worst_corner(figures, "max") == ("ss_085C_1v70", 7.3)


@pytest.mark.parametrize("order", [1, -1])
def test_negative_figures_under_max(order):
    figures = dict(list(zip(CORNERS, [-14.2, -11.5, -12.0, -10.6]))[::order])
    assert worst_corner(figures, "max") == ("ff_m20C_1v90", -10.6)
    assert worst_corner(figures, "min") == ("tt_027C_1v80", -14.2)


def test_two_corners_both_orders_both_senses():
    assert worst_corner({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "min") == ("a", 1.0)
    assert worst_corner({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "max") == ("b", 2.0)


@pytest.mark.parametrize("bad", [math.nan, np.nan, math.inf, None, "n/a"])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_unreadable_figure_fails(bad, sense):
    figures = dict(zip(CORNERS, [24.1, bad, 18.2, 26.0]))
    with pytest.raises(CornerError, match="ss_m20C_1v70"):
        worst_corner(figures, sense)


def test_missing_corner_fails():
    figures = dict(zip(CORNERS[:3], [24.1, 19.5, 18.2]))
    with pytest.raises(CornerError, match="ff_m20C_1v90 has no figure"):
        worst_corner(figures, "min", corners=CORNERS)


def test_empty_and_unknown_sense_fail():
    with pytest.raises(CornerError, match="no corner"):
        worst_corner({}, "min")
    with pytest.raises(CornerError, match="sense"):
        worst_corner({"a": 1.0}, "lower")
