import numpy as np
import pytest

from capsiro import decompose, gain
from capsiro.chaindeck import LO_FREQUENCY
from capsiro.netlist import Element

HEADER = "seed,corner,offset_q12_mv,offset_q34_mv,tc_imbalance_pct,load_mismatch_pct,iip2_dbm\n"


# SEED RECORD

def test_record_gives_each_seed_in_volts_and_percent(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text(HEADER + "3,tt,8.975,-2.749,-0.156,0.698,19.6\n8,tt,4.358,4.980,0.418,0.018,30.0\n"
                    "4,tt,-3.821,-3.891,0.991,-2.386,33.6\n")
    record = decompose.read_record(path)
    assert record[3]["q12"] == pytest.approx(8.975e-3)
    assert record[8]["q34"] == pytest.approx(4.980e-3)
    assert record[4]["tc"] == pytest.approx(0.991)
    assert record[4]["load"] == pytest.approx(-2.386)


def test_missing_record_fails(tmp_path):
    with pytest.raises(decompose.DecompositionError):
        decompose.read_record(tmp_path / "absent.csv")


def test_missing_seed_or_garbled_value_fails(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text(HEADER + "3,tt,8.975,-2.749,-0.156,0.698,19.6\n")
    with pytest.raises(decompose.DecompositionError, match="seed 8"):
        decompose.read_record(path)
    path.write_text(HEADER + "3,tt,8.975,oops,-0.156,0.698,19.6\n")
    with pytest.raises(decompose.DecompositionError, match="offset_q34_mv"):
        decompose.read_record(path, seeds=(3,))
    path.write_text(HEADER + "3,tt,8.975,nan,-0.156,0.698,19.6\n")
    with pytest.raises(decompose.DecompositionError):
        decompose.read_record(path, seeds=(3,))


# SHIFTS

def test_seed_offsets_split_into_difference_and_mean():
    targets = decompose.offset_targets(8.975e-3, -2.749e-3)
    assert targets["difference"] == pytest.approx((5.862e-3, -5.862e-3))
    assert targets["mean"] == pytest.approx((3.113e-3, 3.113e-3))
    both = np.add(targets["difference"], targets["mean"])
    assert both == pytest.approx(targets["full"])


def test_quad_shifts_reach_the_targets_through_the_slope():
    slope, nominal = 0.972, (0.1e-3, -0.2e-3)
    shifts = decompose.quad_shifts((4.358e-3, 4.980e-3), nominal, slope)
    # a pair's offset moves by slope times (first device's shift less the second's)
    q12 = nominal[0] + slope * (shifts["q1"] - shifts["q2"])
    q34 = nominal[1] + slope * (shifts["q3"] - shifts["q4"])
    assert (q12, q34) == pytest.approx((4.358e-3, 4.980e-3))
    assert shifts["q1"] == pytest.approx(-shifts["q2"])


def test_quad_shifts_refuse_an_unknown_sign():
    with pytest.raises(decompose.DecompositionError):
        decompose.quad_shifts((1e-3, 1e-3), (0, 0), -0.97)


def test_linear_step_and_a_step_that_moved_nothing():
    assert decompose.linear_step(0.4, -0.1, -1.1, 5e-3) == pytest.approx(-2.5e-3)
    with pytest.raises(decompose.DecompositionError):
        decompose.linear_step(0.4, -0.1, -0.1, 5e-3)


def test_threshold_alters_add_to_every_finger():
    groups = {"q1": [Element("x2", "sky130_fd_pr__nfet_01v8_lvt", ["sp", "lop", "ifn", "vss"]),
                     Element("x7", "sky130_fd_pr__nfet_01v8_lvt", ["ifn", "lop", "sp", "vss"])]}
    lines = decompose.threshold_alters(groups, {"q1": 2.5e-3}, "mean").splitlines()
    assert lines[1] == "alter @m.xdut.xmix.x2.msky130_fd_pr__nfet_01v8_lvt[delvto] = vt_mean_q1_0 + 0.0025"
    assert len(lines) == 4


# GATE PRODUCTS

def test_gate_products_known_answer():
    start, stop = 200e-9, 700e-9
    time = np.arange(0, stop + 1e-12, 5e-12)
    tones = sum(np.cos(2 * np.pi * (LO_FREQUENCY + offset) * time) for offset in (10e6, 12e6))
    product = np.cos(2 * np.pi * 2e6 * time)
    # 32 mV of each tone in antiphase, 40 uV differential and 55 uV common of the 2 MHz product
    positive = 0.7 + 16e-3 * tones + 20e-6 * product + 55e-6 * product
    negative = 0.7 - 16e-3 * tones - 20e-6 * product + 55e-6 * product
    figures = decompose.gate_figures(time, positive, negative, start, stop)
    assert figures["gate_tone_mv"] == pytest.approx(32, rel=1e-3)
    assert figures["gate_im2_diff_uv"] == pytest.approx(40, rel=1e-3)
    assert figures["gate_im2_cm_uv"] == pytest.approx(55, rel=1e-3)
    assert figures["gate_im2_diff_dbc"] == pytest.approx(20 * np.log10(40e-6 / 32e-3), abs=0.01)


def test_gate_products_of_a_short_record_fail():
    time = np.arange(0, 300e-9, 5e-12)
    with pytest.raises(gain.MeasurementError):
        decompose.gate_figures(time, np.zeros_like(time), np.zeros_like(time), 200e-9, 700e-9)


# RECORD

def test_rows_split_case_and_seed_from_figure_names():
    figures = {"mean_trap_s8_iip2_dbm": 40.1, "mean_trap_s8_gate_im2_cm_uv": 50.0, "floor_im2_dbc": -82.9,
               "difference_s3_im2_over_floor_db": 30.2, "offset_slope": 0.97}
    rows = {(row["case"], row["seed"]): row for row in decompose.rows_of(figures)}
    assert rows[("mean_trap", "8")]["iip2_dbm"] == 40.1
    assert rows[("mean_trap", "8")]["gate_im2_cm_uv"] == 50.0
    assert rows[("floor", "")]["im2_dbc"] == -82.9
    assert rows[("difference", "3")]["im2_over_floor_db"] == 30.2
    assert len(rows) == 3
    probe = decompose.rows_of({"iip2_dbm": 30.0, "trap_iip2_dbm": 35.0}, seed="8")
    assert {(row["case"], row["seed"]) for row in probe} == {("full", "8"), ("trap", "8")}


def test_record_of_a_missing_run_fails(tmp_path):
    assert decompose.main(["record", "--spec", str(tmp_path), "--out", str(tmp_path / "out.csv")]) == 1


def test_superposition_adds_each_mechanism_change_to_the_floor():
    def row(case, seed, phasor):
        return {"case": case, "seed": seed, "im2_re_ppm": str(phasor.real), "im2_im_ppm": str(phasor.imag)}
    rows = [row("floor", "", 100 + 0j), row("difference", "8", 100 + 300j), row("mean", "8", 400 + 0j),
            row("tc", "8", 101 + 0j), row("load", "8", 99 + 0j), row("full", "8", 400 + 300j)]
    sums = decompose.superposition(rows)["8"]
    assert sums["sum_dbc"] == pytest.approx(20 * np.log10(500e-6))
    assert sums["full_dbc"] == pytest.approx(sums["sum_dbc"])
    assert sums["mean_dbc"] == pytest.approx(20 * np.log10(300e-6))
    assert decompose.superposition(rows[:-2]) == {}
