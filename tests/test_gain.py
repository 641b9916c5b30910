import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from capsiro import chain
from capsiro.rawfile import Plot, write_raw
from capsiro.gain import (MeasurementError, available_amplitude, conversion_gain_db,
                          if_phase_deg, polarity_swapped, tone_phasor, window_mean)

LO = 2140e6
RF = 2150e6
IF = 10e6
START, STOP = 200e-9, 400e-9


def uneven_time(stop=400e-9, seed=7):
    steps = np.random.default_rng(seed).uniform(5e-12, 15e-12, size=int(stop / 5e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def chain_output(time, amplitude, phase_deg=0.0):
    tone = amplitude * np.cos(2 * np.pi * IF * time + np.radians(phase_deg))
    leakage = 0.02 * np.cos(2 * np.pi * LO * time) + 0.01 * np.cos(2 * np.pi * 2 * RF * time)
    return tone + leakage + 0.013


# TONE PHASOR

def test_phasor_has_amplitude_and_signed_phase():
    time = uneven_time()
    signal = 0.3 * np.cos(2 * np.pi * IF * time + np.radians(30)) + 0.5
    phasor = tone_phasor(time, signal, IF, START, STOP)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-6)
    assert np.degrees(np.angle(phasor)) == pytest.approx(30, abs=1e-4)

    sine = tone_phasor(time, np.sin(2 * np.pi * IF * time), IF, START, STOP)
    assert np.degrees(np.angle(sine)) == pytest.approx(-90, abs=1e-4)


def test_window_mean_of_offset_tone():
    time = uneven_time()
    signal = 1.234 + 0.4 * np.cos(2 * np.pi * LO * time)
    assert window_mean(time, signal, START, STOP, 1 / IF) == pytest.approx(1.234, abs=1e-5)
    with pytest.raises(MeasurementError, match="not a whole number"):
        window_mean(time, signal, START, 399e-9, 1 / IF)


# GAIN

def test_available_amplitude_hand_values():
    assert available_amplitude(0.0) == pytest.approx(0.31623, rel=1e-4)
    assert available_amplitude(-45.0) == pytest.approx(1.7783e-3, rel=1e-4)


def test_known_tone_gives_known_gain():
    time = uneven_time()
    amplitude = available_amplitude(-45.0) * 10 ** (26.0 / 20)
    gain = conversion_gain_db(time, chain_output(time, amplitude), IF, -45.0, START, STOP)
    assert gain == pytest.approx(26.0, abs=0.05)

    doubled = conversion_gain_db(time, chain_output(time, 2 * amplitude, 40), IF, -45.0,
                                 START, STOP)
    assert doubled - gain == pytest.approx(6.02, abs=0.01)


def test_gain_follows_the_source_power():
    time = uneven_time()
    signal = chain_output(time, 0.1)
    assert (conversion_gain_db(time, signal, IF, -45.0, START, STOP)
            - conversion_gain_db(time, signal, IF, -39.0, START, STOP)) == pytest.approx(6.0, abs=1e-9)


# WINDOW FAULTS

def test_window_of_partial_periods_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="not a whole number"):
        conversion_gain_db(time, chain_output(time, 0.1), IF, -45.0, START, 395e-9)


def test_record_shorter_than_window_fails():
    time = uneven_time(stop=350e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        conversion_gain_db(time, chain_output(time, 0.1), IF, -45.0, START, STOP)


def test_coarse_record_fails():
    time = np.linspace(0, 400e-9, 9)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone_phasor(time, np.cos(2 * np.pi * IF * time), IF, START, STOP)


def test_nan_in_record_fails():
    time = uneven_time()
    signal = chain_output(time, 0.1)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        conversion_gain_db(time, signal, IF, -45.0, START, STOP)


def test_silent_output_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="no IF tone"):
        conversion_gain_db(time, np.zeros_like(time), IF, -45.0, START, STOP)


# POLARITY

def mixer_waveforms(time, rf, polarity=1.0, lag_deg=5.0, rf_phase_deg=20.0, amplitude=0.1):
    gate = 0.05 * np.cos(2 * np.pi * rf * time + np.radians(rf_phase_deg))
    lo = 0.5 * np.tanh(4 * np.cos(2 * np.pi * LO * time))

    # low-passed product of the gate tone and the LO square wave's fundamental
    phase = np.sign(rf - LO) * (2 * np.pi * (rf - LO) * time + np.radians(rf_phase_deg))
    output = polarity * amplitude * np.cos(phase - np.radians(lag_deg))
    output = output + 0.01 * np.cos(2 * np.pi * LO * time)
    return gate, lo, output


@pytest.mark.parametrize("rf", [RF, LO - IF])
def test_correct_polarity_reads_the_output_lag(rf):
    time = uneven_time()
    gate, lo, output = mixer_waveforms(time, rf)
    phase = if_phase_deg(time, output, gate, lo, IF, START, STOP)
    assert phase == pytest.approx(-5.0, abs=2.0)
    assert not polarity_swapped(phase)


@pytest.mark.parametrize("rf", [RF, LO - IF])
def test_swapped_output_reads_180(rf):
    time = uneven_time()
    gate, lo, output = mixer_waveforms(time, rf, polarity=-1.0)
    phase = if_phase_deg(time, output, gate, lo, IF, START, STOP)
    assert abs(phase) == pytest.approx(175.0, abs=2.0)
    assert polarity_swapped(phase)


def test_swapped_lo_is_flagged():
    time = uneven_time()
    gate, lo, output = mixer_waveforms(time, RF)
    assert polarity_swapped(if_phase_deg(time, output, gate, -lo, IF, START, STOP))


def test_phase_needs_whole_periods():
    time = uneven_time()
    gate, lo, output = mixer_waveforms(time, RF)
    with pytest.raises(MeasurementError, match="not a whole number"):
        if_phase_deg(time, output, gate, lo, IF, START, 390e-9)


# CHAIN POST SCRIPT

ROOT = Path(__file__).resolve().parents[1]


def write_chain_raw(folder, polarity=1.0, gain_db=26.0, stop=400e-9):
    time = uneven_time(stop=stop)
    amplitude = available_amplitude(-45.0) * 10 ** (gain_db / 20)
    gate, lo, output = mixer_waveforms(time, RF, polarity=polarity, amplitude=amplitude)
    vectors = {"time": time,
               "v(ifp)": 1.25 + output / 2, "v(ifn)": 1.25 - output / 2,
               "v(xdut.rfp)": 0.62 + gate / 2, "v(xdut.rfn)": 0.62 - gate / 2,
               "v(xdut.lop)": 1.3 + lo / 2, "v(xdut.lon)": 1.3 - lo / 2}
    write_raw(folder / "chain.raw", [Plot("Transient Analysis", "time", vectors)])
    return folder / "chain.raw"


def run_chain(folder, *flags):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "capsiro.chain", *flags], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_chain_prints_gain_and_phase(tmp_path):
    write_chain_raw(tmp_path)
    result = run_chain(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"gain_db", "if_phase_deg"}
    assert printed["gain_db"] == pytest.approx(26.0, abs=0.05)
    assert printed["if_phase_deg"] == pytest.approx(-5.0, abs=2.0)


def test_chain_flags_override_the_constants(tmp_path, capsys):
    write_chain_raw(tmp_path)
    assert chain.main(["--raw", str(tmp_path / "chain.raw"), "--rf-dbm", "-39"]) == 0
    assert figures(capsys.readouterr().out)["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert chain.main(["--raw", str(tmp_path / "chain.raw"), "--stop-ns", "395"]) == 1
    assert "not a whole number" in capsys.readouterr().err


def test_chain_fails_on_swapped_output(tmp_path):
    write_chain_raw(tmp_path, polarity=-1.0)
    result = run_chain(tmp_path)
    assert result.returncode != 0
    assert "swapped" in result.stderr
    assert "gain_db" not in result.stdout


def test_chain_fails_on_unreadable_input(tmp_path, capsys):
    empty_folder = tmp_path / "absent"
    empty_folder.mkdir()
    assert chain.main(["--raw", str(empty_folder / "chain.raw")]) == 1
    assert "no such raw file" in capsys.readouterr().err

    path = write_chain_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-4000])
    assert chain.main(["--raw", str(path)]) == 1
    assert "cut" in capsys.readouterr().err

    write_chain_raw(tmp_path, stop=120e-9)
    assert chain.main(["--raw", str(path)]) == 1
    assert "outside the record" in capsys.readouterr().err

    time = uneven_time()
    write_raw(path, [Plot("Transient Analysis", "time", {"time": time, "v(ifp)": time})])
    assert chain.main(["--raw", str(path)]) == 1
    assert "no vector 'v(ifn)'" in capsys.readouterr().err


def test_chain_needs_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert chain.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
