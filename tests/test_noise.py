import numpy as np
import pytest

from capsiro import netlist, noisebench
from capsiro.chaindeck import LO_FREQUENCY, BenchError
from capsiro.noise import (Device, NoiseError, check_phases, check_transfer_rise,
                           front_end_factor, mixer_noise, noise_estimate, offset_transfer,
                           plain_average, source_noise)

PHASES = 64
FREQUENCIES = np.array([1e5, 1e6, 2e6])
TARGET = 0.3 * np.cos(2 * np.pi * (np.arange(PHASES) + 0.5) / PHASES)


def device(kind, thermal, flicker, **quad):
    thermal = np.broadcast_to(np.asarray(thermal, dtype=float), (PHASES,))
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float)[..., None], (PHASES, 3)) \
        if np.ndim(flicker) < 2 else np.asarray(flicker, dtype=float)
    return Device(kind, kind, thermal, flicker, **quad)


def only_on(phases, value):
    values = np.zeros(PHASES)
    values[phases] = value
    return values


# COMMUTATED SOURCES

def test_source_following_the_lo_leaves_the_flicker_term():
    commutated = device("transconductor", 1e-16, 5e-15)
    assert mixer_noise([commutated], FREQUENCIES, TARGET) == pytest.approx(1e-16, rel=1e-9)
    assert plain_average([commutated], FREQUENCIES) == pytest.approx(1e-16 + 5e-15)

    fixed = device("load", 1e-16, 5e-15)
    assert mixer_noise([fixed], FREQUENCIES, TARGET) == pytest.approx(1e-16 + 5e-15)


def test_uneven_lo_duty_leaves_the_sign_average():
    target = np.where(np.arange(PHASES) < 40, 0.3, -0.3)
    injection = device("injection", 0.0, 8e-15)
    expected = ((40 - 24) / 64) ** 2 * 8e-15
    assert mixer_noise([injection], FREQUENCIES, target) == pytest.approx(expected)


# CROSSING SHARE

@pytest.mark.parametrize("count", [6, 12])
def test_crossing_source_scales_with_its_share(count):
    crossing = np.arange(count) + 14
    source = device("lo_buffer", only_on(crossing, 2e-16), only_on(crossing, 3e-15)[:, None]
                    * np.ones(3))
    share = count / PHASES
    expected = share * 2e-16 + share**2 * 3e-15
    assert mixer_noise([source], FREQUENCIES, TARGET) == pytest.approx(expected)
    assert plain_average([source], FREQUENCIES) == pytest.approx(share * (2e-16 + 3e-15))


def test_devices_add_in_power():
    first = device("load", 1e-16, 4e-15)
    second = device("transconductor", 3e-16, 9e-15)
    assert mixer_noise([first, second], FREQUENCIES, TARGET) == pytest.approx(4e-16 + 4e-15)


# QUAD TRANSFER

def test_quad_flicker_comes_from_the_transfer():
    gate_flicker = np.array([4e-14, 5e-15, 2.8e-15])
    quad = device("quad", 1e-17, 7e-15, gate_flicker=gate_flicker, transfer=-1.45)
    expected = 1e-17 + gate_flicker * 1.45**2
    assert mixer_noise([quad], FREQUENCIES, TARGET) == pytest.approx(expected)
    assert plain_average([quad], FREQUENCIES) == pytest.approx(1e-17 + 7e-15)


def test_quad_without_transfer_and_load_with_one_fail():
    with pytest.raises(NoiseError, match="needs its gate flicker"):
        mixer_noise([device("quad", 0, 1e-15)], FREQUENCIES, TARGET)
    with pytest.raises(NoiseError, match="only quad"):
        mixer_noise([device("load", 0, 1e-15, gate_flicker=np.ones(3), transfer=1.0)],
                    FREQUENCIES, TARGET)


def test_offset_transfer_keeps_its_sign():
    assert offset_transfer(1.2145, 1.1855, 1.20725, 1.19275) == pytest.approx(1.45)
    assert offset_transfer(1.1855, 1.2145, 1.19275, 1.20725) == pytest.approx(-1.45)


def test_offset_transfer_linearity_check_trips():
    with pytest.raises(NoiseError, match="5 mV"):
        offset_transfer(1.2145, 1.1855, 1.2085, 1.1915)
    with pytest.raises(NoiseError, match="moved nothing"):
        offset_transfer(1.2, 1.2, 1.2, 1.2)


def test_source_node_capacitance_known_answer():
    # 50 fF at 2.14 GHz into 1 kohm raises the transfer by 0.214 V/V
    assert check_transfer_rise(1.45, 1.664, 50e-15, 2.14e9, 1e3) == pytest.approx(0.214)
    with pytest.raises(NoiseError, match="expected 0.214"):
        check_transfer_rise(1.45, 1.557, 50e-15, 2.14e9, 1e3)


# PHASE CHECK

def test_phase_missing_its_gate_target_by_5_mv_trips():
    measured = TARGET.copy()
    measured[17] += 4e-3
    check_phases(TARGET, measured)
    measured[17] += 2e-3
    with pytest.raises(NoiseError, match="phase 17"):
        check_phases(TARGET, measured)


def test_sixteen_phases_fail():
    with pytest.raises(NoiseError, match="64 phases"):
        check_phases(TARGET[::4], TARGET[::4])


# FRONT END

def test_front_end_factor_referred_to_290_k():
    source = 1e-18
    total = 10 ** 0.7 * source

    # printed 7.0 dB at 85 C is 1 + 4.0119 x 358.15 / 290
    assert front_end_factor(total, source, 85.0) == pytest.approx(5.9547, rel=1e-4)
    assert front_end_factor(total, source, 16.85) == pytest.approx(5.0119, rel=1e-4)
    assert front_end_factor(total, source, -20.0) == pytest.approx(4.5021, rel=1e-4)


def test_front_end_factor_rejects_bad_shares():
    with pytest.raises(NoiseError, match="under the source"):
        front_end_factor(0.5e-18, 1e-18, 27.0)
    with pytest.raises(NoiseError, match="no noise"):
        front_end_factor(1e-18, 0.0, 27.0)
    with pytest.raises(NoiseError, match="NaN"):
        front_end_factor(np.nan, 1e-18, 27.0)


# ESTIMATE

def test_flicker_rise_of_a_pure_power_law_over_white():
    f_fe, gain_db = 2.0, 26.0
    floor = source_noise(gain_db) * f_fe

    # flicker at 0.27 of the white floor at 1 MHz, slope 0.84
    flicker = 0.27 * floor * (1e6 / FREQUENCIES) ** 0.84
    source = device("load", 0.0, np.ones((PHASES, 1)) * flicker)
    estimate = noise_estimate([source], FREQUENCIES, TARGET, TARGET + 1e-3, gain_db, f_fe)
    assert estimate.flicker_rise_db == pytest.approx(3.9655, abs=2e-3)
    assert estimate.nf_dsb_db == pytest.approx(4.0483, abs=2e-3)


def test_estimate_hand_value_and_plain_average():
    f_fe, gain_db = 3.0, 20.0
    unit = 2 * 1.380649e-23 * 290 * 50 * 100.0
    assert source_noise(gain_db) == pytest.approx(unit)

    thermal = device("load", 0.5 * unit, 0.0)
    commutated = device("transconductor", 0.0, 2.0 * unit)
    estimate = noise_estimate([thermal, commutated], FREQUENCIES, TARGET, TARGET, gain_db, f_fe)
    assert estimate.f_dsb == pytest.approx(3.5)
    assert estimate.flicker_rise_db == pytest.approx(0.0, abs=1e-9)
    assert estimate.nf_plain_db == pytest.approx(10 * np.log10(5.5))


def test_estimate_fails_on_unreadable_inputs():
    good = device("load", 1e-16, 1e-15)
    with pytest.raises(NoiseError, match="no noise point at 2e\\+06"):
        noise_estimate([good], np.array([1e5, 1e6, 1.995e6]), TARGET, TARGET, 20.0, 2.0)

    broken = device("load", 1e-16, 1e-15)
    broken.thermal = broken.thermal.copy()
    broken.thermal[3] = np.nan
    with pytest.raises(NoiseError, match="NaN"):
        noise_estimate([broken], FREQUENCIES, TARGET, TARGET, 20.0, 2.0)

    with pytest.raises(NoiseError, match="under 0"):
        mixer_noise([device("load", -1e-16, 1e-15)], FREQUENCIES, TARGET)
    with pytest.raises(NoiseError, match="unknown kind"):
        mixer_noise([device("cascode", 1e-16, 1e-15)], FREQUENCIES, TARGET)


# LO PIN SWEEP

def held_gate(level):
    """A held pin's quad-gate differential: a dip, then a rise through the crossing to a plateau."""
    return np.where(level < 0.2, -1.4 - 0.1 * level, -1.42 + 1.9 * np.clip(level - 0.2, 0, 1))


def test_fine_sweep_lies_between_the_coarse_points_that_bracket_the_targets():
    coarse = np.arange(0, 2.6 + 1e-9, noisebench.COARSE_PIN_STEP)
    targets = np.array([-0.31, 0.0, 0.32])
    start, stop = noisebench.bracket(coarse, held_gate(coarse), targets)
    assert (start, stop) == pytest.approx((0.75, 1.15))
    assert held_gate(np.array([start]))[0] <= -0.31 and held_gate(np.array([stop]))[0] >= 0.32

    # the fine sweep from there lands on the points of one fine sweep from 0 V
    assert start / noisebench.FINE_PIN_STEP == pytest.approx(round(start / noisebench.FINE_PIN_STEP))
    fine = np.arange(start, stop + 1e-9, noisebench.FINE_PIN_STEP)
    levels = noisebench.pin_levels(fine, held_gate(fine), targets)
    assert levels == pytest.approx(0.2 + (targets + 1.42) / 1.9)


def test_targets_beyond_the_branch_take_its_ends():
    coarse = np.arange(0, 2.6 + 1e-9, noisebench.COARSE_PIN_STEP)
    start, stop = noisebench.bracket(coarse, held_gate(coarse), np.array([-1.6, 0.6]))
    assert (start, stop) == pytest.approx((0.2, 1.2))


def test_sweep_without_a_rising_branch_fails():
    level = np.arange(0, 2.6 + 1e-9, noisebench.COARSE_PIN_STEP)
    with pytest.raises(BenchError, match="no rising branch"):
        noisebench.bracket(level, -held_gate(level), np.array([-0.3, 0.3]))
    garbled = held_gate(level)
    garbled[:] = np.nan
    with pytest.raises(BenchError, match="no rising branch"):
        noisebench.pin_levels(level, garbled, np.array([-0.3, 0.3]))


# IF GAIN WINDOWS

@pytest.mark.parametrize("run,if_frequency,settle", [(noisebench.IF_GAIN, 10e6, 40e-9),
                                                      (noisebench.SPOT_GAIN, 1e6, 200e-9)])
def test_gain_windows_hold_one_if_period_after_settling(run, if_frequency, settle):
    assert run.rf_frequency - LO_FREQUENCY == pytest.approx(if_frequency)
    assert run.start == pytest.approx(settle)
    assert (run.stop - run.start) * if_frequency == pytest.approx(1.0)
    stop = netlist.value(run.analysis.split()[2])
    assert stop == pytest.approx(run.stop)
