import numpy as np
import pytest

from capsiro.mismatch import (KNOWN_OFFSET, BenchError, degenerated, equal_current_point, fingers,
                              known_offset_error_pct, ratio_pct)
from capsiro.netlist import Element
from capsiro.twotone import FLOOR_OFFSETS, intercepts, products, tone_levels

TAIL = 0.5e-3
SLOPE = 25e-3


def pair(differential, offset):
    """Drain currents of a pair sharing TAIL, equal where the gate differential is the offset."""
    share = np.tanh((differential - offset) / SLOPE)
    return TAIL / 2 * (1 + share), TAIL / 2 * (1 - share)


# QUAD OFFSETS

@pytest.mark.parametrize("offset", [-4.1e-3, 0.0, 2.7e-3])
def test_pair_offset_found_between_sweep_points(offset):
    differential = np.arange(-0.06, 0.06, 0.5e-3) + 0.13e-3
    first, second = pair(differential, offset)
    assert equal_current_point(differential, first, second) == pytest.approx(offset, abs=2e-6)


def test_known_offset_on_one_device_comes_back_whole():
    differential = np.arange(-0.06, 0.06, 0.5e-3)
    offset = equal_current_point(differential, *pair(differential, 1.3e-3))
    shifted = equal_current_point(differential, *pair(differential, 1.3e-3 + KNOWN_OFFSET))
    assert known_offset_error_pct(offset, shifted) == pytest.approx(0, abs=0.05)


def test_known_offset_error_counts_a_short_or_wrong_way_shift():
    assert known_offset_error_pct(1e-3, 1e-3 + 0.95 * KNOWN_OFFSET) == pytest.approx(5)
    assert known_offset_error_pct(1e-3, 1e-3 - KNOWN_OFFSET) == pytest.approx(200)


def test_crossing_nearest_the_given_differential_is_taken():
    differential = np.linspace(-1, 1, 401)
    difference = np.sin(3 * np.pi * differential)
    point = equal_current_point(differential, difference, np.zeros_like(difference), near=0.3)
    assert point == pytest.approx(1 / 3, abs=1e-3)


def test_pair_that_never_crosses_fails():
    differential = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(BenchError):
        equal_current_point(differential, np.full(101, 2e-4), np.full(101, 1e-4))


# TRANSCONDUCTOR AND LOADS

def test_degenerated_transconductance():
    assert degenerated(10e-3, 0.0, 100.0) == pytest.approx(5e-3)
    assert degenerated(10e-3, 2e-3, 100.0) == pytest.approx(10e-3 / 2.2)
    assert ratio_pct(1.01, 1.0) == pytest.approx(1.0)


def test_finger_with_swapped_channel_counts_in_its_conducting_direction():
    normal = Element("xq1", "sky130_fd_pr__nfet_01v8_lvt", ["ifn", "lop", "sp", "vss"])
    swapped = Element("xq1b", "sky130_fd_pr__nfet_01v8_lvt", ["sp", "lop", "ifn", "vss"])
    signed = fingers([normal, swapped], "sp")
    assert [sign for _, sign in signed] == [1, 1]
    assert signed[0][0] == "xdut.xmix.xq1.msky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(BenchError):
        fingers([normal], "sn")


# TWO TONES

def record(levels, stop=700e-9, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    output = sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3)
                 for frequency, amplitude in levels.items())
    return time, output


def test_intercepts_from_a_known_record():
    offsets = products()
    fundamental = 0.06
    levels = {offsets["low"]: fundamental, offsets["high"]: fundamental,
              offsets["im2"]: fundamental * 10 ** (-80 / 20),
              offsets["im2_sum"]: fundamental * 10 ** (-75 / 20),
              offsets["im3_low"]: fundamental * 10 ** (-62 / 20),
              offsets["im3_high"]: fundamental * 10 ** (-64 / 20),
              FLOOR_OFFSETS[0]: fundamental * 10 ** (-110 / 20)}
    time, output = record(levels)
    figures = intercepts(tone_levels(time, output, 200e-9, 700e-9), tone_dbm=-45.0)
    assert figures["im2_dbc"] == pytest.approx(-80, abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(35, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(-62, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-14, abs=0.01)
    assert figures["im2_over_floor_db"] == pytest.approx(30, abs=0.05)
    available = 10 ** ((-45 - 30) / 20) * 10  # sqrt(2 * 50 ohm * P)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(fundamental / available), abs=0.01)


def write_runs(folder, bench, seeds, lines):
    for seed in seeds:
        run = folder / bench / f"tt_027C_1v80_sample_{seed}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(lines(seed))


def test_record_takes_the_noise_estimate_beside_each_seed(tmp_path):
    from capsiro import mismatch, mismatchrecord, twotone

    figures = {name: 1.0 for name in mismatch.FIGURES}
    write_runs(tmp_path / "m", "mismatch", (1, 2), lambda seed: "".join(f"{n} = {v}\n" for n, v in figures.items()))
    write_runs(tmp_path / "t", "twotone", (1, 2),
               lambda seed: "".join(f"{name} = {seed}\n" for name in twotone.FIGURES))
    write_runs(tmp_path / "n", "noise", (1,), lambda seed: "nf_dsb_db = 4.5\nflicker_rise_db = 0.7\n")
    benches = {"mismatch": (mismatchrecord.read_bench(tmp_path / "m", "mismatch", mismatch.FIGURES), mismatch.FIGURES),
               "twotone": (mismatchrecord.read_bench(tmp_path / "t", "twotone", twotone.FIGURES), twotone.FIGURES),
               "noise": (mismatchrecord.read_bench(tmp_path / "n", "noise", mismatchrecord.NOISE_FIGURES),
                         mismatchrecord.NOISE_FIGURES)}
    rows = mismatchrecord.merge(benches)
    assert rows[0]["values"]["flicker_rise_db"] == 0.7 and not rows[0]["failures"]
    assert rows[1]["failures"] == {"noise": "no run"}
    text = mismatchrecord.markdown(rows, noise=True)
    assert "flicker rise estimate (dB)" in text and "| 0.70 |" in text
    assert "1 of 2 seeds have a failed run" in text
