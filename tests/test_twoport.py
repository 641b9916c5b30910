import numpy as np
import pytest
import skrf

from capsiro import sparam
from capsiro.rawfile import Plot, write_raw
from capsiro.twoport import TwoPortError, delta, rollett_k, z_matrix, z_to_s


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


# Matched 6.02 dB T attenuator at 50 ohm: series arms 50/3 ohm, shunt arm 200/3 ohm.
# S11 = S22 = 0 and S21 = S12 = 0.5, so delta = -0.25 and
# K = (1 - 0 - 0 + 0.0625) / (2 x 0.25) = 2.125.
ATTENUATOR_Z = z_matrix(250 / 3, 200 / 3, 200 / 3, 250 / 3)

# Minimum-loss L pad from 50 to 100 ohm: 70.71 ohm shunt at the 50 ohm side, 70.71 ohm in series.
# Matched at both ports, S21 = 1 / (sqrt(2) + 1) = 0.41421, delta = -S21^2 = -0.17157 and
# K = (1 + 0.029437) / (2 x 0.17157) = 3.000.
ROOT_HALF = 50 * np.sqrt(2)
L_PAD_Z = z_matrix(ROOT_HALF, ROOT_HALF, ROOT_HALF, 2 * ROOT_HALF)

# GaAs FET at 2 GHz, 50 ohm (Pozar, "Microwave Engineering", stability example of the
# transistor amplifier chapter). By hand: |S11|^2 = 0.7992, |S22|^2 = 0.6100,
# delta = 0.696 at -83 degrees so |delta|^2 = 0.4850, |S12 S21| = 0.06244,
# K = (1 - 0.7992 - 0.6100 + 0.4850) / 0.12488 = 0.607.
TEXTBOOK_S = np.array([[[polar(0.894, -60.6), polar(0.020, 62.4)],
                        [polar(3.122, 123.6), polar(0.781, -27.6)]]])


# Z TO S

def test_attenuator_from_z():
    s = z_to_s(ATTENUATOR_Z)
    assert np.abs(s[0, 0, 0]) < 1e-12 and np.abs(s[0, 1, 1]) < 1e-12
    assert s[0, 1, 0] == pytest.approx(0.5, abs=1e-12)
    assert rollett_k(s)[0] == pytest.approx(2.125, rel=1e-9)
    assert delta(s)[0] == pytest.approx(-0.25, abs=1e-12)


def test_unequal_ports_keep_their_order():
    s = z_to_s(L_PAD_Z, (50, 100))
    assert np.abs(s[0, 0, 0]) < 1e-6 and np.abs(s[0, 1, 1]) < 1e-6
    assert np.abs(s[0, 1, 0]) == pytest.approx(np.sqrt(2) - 1, rel=1e-6)
    assert rollett_k(s)[0] == pytest.approx(3.0, rel=1e-6)

    swapped = z_to_s(L_PAD_Z, (100, 50))
    assert np.abs(swapped[0, 0, 0]) > 0.3


def test_single_matrix_and_bad_input():
    assert z_to_s(ATTENUATOR_Z[0]).shape == (1, 2, 2)
    with pytest.raises(TwoPortError):
        z_to_s(np.ones((3, 3)))
    with pytest.raises(TwoPortError):
        z_to_s(ATTENUATOR_Z, (50, 0))
    with pytest.raises(TwoPortError):
        z_to_s(ATTENUATOR_Z * np.nan)
    with pytest.raises(TwoPortError):
        z_matrix([1, 2], [1], [1], [1])


# K AND DELTA

def test_textbook_transistor():
    assert rollett_k(TEXTBOOK_S)[0] == pytest.approx(0.607, abs=0.001)
    assert np.abs(delta(TEXTBOOK_S))[0] == pytest.approx(0.696, abs=0.001)
    assert np.degrees(np.angle(delta(TEXTBOOK_S)))[0] == pytest.approx(-83.1, abs=0.1)


def test_swapped_transistor_ports():
    # Swapping the ports swaps S11 with S22 and S12 with S21, which leaves K and delta unchanged,
    # so only the reference impedances can expose a swapped port.
    swapped = TEXTBOOK_S[:, ::-1, ::-1]
    assert rollett_k(swapped)[0] == pytest.approx(rollett_k(TEXTBOOK_S)[0], rel=1e-12)


def test_unilateral_k_is_refused():
    with pytest.raises(TwoPortError):
        rollett_k(np.array([[[0.1, 0], [2, 0.1]]]))


# SPARAM FIGURES

def z_from_s(s):
    return skrf.network.s2z(s, np.array(sparam.PORT_IMPEDANCES, dtype=float))


def stability_plots(first, second):
    frequency = np.array([0.1e9, 1e9, 10e9])
    z = np.concatenate([z_from_s(first), z_from_s(second), z_from_s(first)])
    port1 = Plot(name="AC Analysis", scale="frequency",
                 vectors={"frequency": frequency, "z11": z[:, 0, 0], "z21": z[:, 1, 0]})
    port2 = Plot(name="AC Analysis", scale="frequency",
                 vectors={"frequency": frequency, "z12": z[:, 0, 1], "z22": z[:, 1, 1]})
    return port1, port2


def band_plot(s11_db, balun_n=None):
    frequency = np.linspace(2110e6, 2170e6, len(s11_db))
    s11 = 10 ** (np.asarray(s11_db) / 20) * np.exp(1j * 0.3)
    positive = np.full(len(s11_db), 2.0 * np.exp(0.2j))
    negative = -positive if balun_n is None else np.asarray(balun_n, dtype=complex)
    return Plot(name="AC Analysis", scale="frequency",
                vectors={"frequency": frequency, "s11": s11, "balun_p": positive, "balun_n": negative})


# BALUN BALANCE

def test_balance_of_antiphase_outputs_is_zero():
    frequency = np.linspace(2110e6, 2170e6, 3)
    assert sparam.balance(frequency, np.ones(3), -np.ones(3)) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_balance_takes_the_worst_point_in_both_orders(order):
    frequency = np.linspace(2110e6, 2170e6, 3)
    positive, negative = np.ones(3), np.array([-1.0, -0.5 * np.exp(0.1j), -1.0])
    if order:
        positive, negative = negative, positive
    imbalance, phase_error = sparam.balance(frequency, positive, negative)
    assert imbalance == pytest.approx(20 * np.log10(2), rel=1e-6)
    assert phase_error == pytest.approx(np.degrees(0.1), rel=1e-6)


def test_balance_sees_outputs_in_phase():
    frequency = np.linspace(2110e6, 2170e6, 3)
    assert sparam.balance(frequency, np.ones(3), np.ones(3))[1] == pytest.approx(180.0)


def test_balance_fails_on_a_dead_output_or_short_sweep():
    with pytest.raises(sparam.SparamError):
        sparam.balance(np.linspace(2110e6, 2170e6, 3), np.ones(3), np.zeros(3))
    with pytest.raises(sparam.SparamError):
        sparam.balance(np.linspace(2120e6, 2170e6, 3), np.ones(3), -np.ones(3))


ATTENUATOR_S = z_to_s(ATTENUATOR_Z)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_values_in_both_orders(order):
    pair = [TEXTBOOK_S, ATTENUATOR_S]
    port1, port2 = stability_plots(pair[order], pair[1 - order])
    levels = [-18.0, -9.5, -14.0]
    values = sparam.figures([band_plot(levels if order else levels[::-1]), port1, port2])
    assert values["s11_db"] == pytest.approx(-9.5, abs=1e-9)
    assert values["k_min"] == pytest.approx(0.607, abs=0.001)
    assert values["delta_max"] == pytest.approx(0.696, abs=0.001)


def test_band_outside_sweep_is_refused():
    short = band_plot([-20, -20])
    short.vectors["frequency"] = np.array([2110e6, 2150e6])
    port1, port2 = stability_plots(ATTENUATOR_S, ATTENUATOR_S)
    with pytest.raises(sparam.SparamError):
        sparam.figures([short, port1, port2])


# POST SCRIPT

def write_case(folder, plots):
    write_raw(folder / sparam.RAW_NAME, plots)


def test_main_prints_figures(tmp_path, capsys):
    port1, port2 = stability_plots(ATTENUATOR_S, ATTENUATOR_S)
    write_case(tmp_path, [band_plot([-12, -11, -13]), port1, port2])
    (tmp_path / sparam.DECK_LOG).write_text("Total analysis time (seconds) = 2.5\n")
    assert sparam.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["s11_db"]) == pytest.approx(-11, abs=1e-3)
    assert float(printed["k_min"]) == pytest.approx(2.125, abs=1e-3)
    assert float(printed["delta_max"]) == pytest.approx(0.25, abs=1e-3)
    assert float(printed["balun_imbalance_db"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["cpu_s"]) == pytest.approx(2.5)


def test_main_fails_without_deck_time(tmp_path):
    port1, port2 = stability_plots(ATTENUATOR_S, ATTENUATOR_S)
    write_case(tmp_path, [band_plot([-12, -11, -13]), port1, port2])
    assert sparam.main([str(tmp_path)]) == 1


def test_main_fails_on_missing_file(tmp_path):
    assert sparam.main([str(tmp_path)]) == 1


def test_main_fails_on_missing_vector(tmp_path):
    port1, port2 = stability_plots(ATTENUATOR_S, ATTENUATOR_S)
    del port2.vectors["z12"]
    write_case(tmp_path, [band_plot([-12, -11, -13]), port1, port2])
    assert sparam.main([str(tmp_path)]) == 1


def test_main_fails_on_truncated_file(tmp_path):
    port1, port2 = stability_plots(ATTENUATOR_S, ATTENUATOR_S)
    write_case(tmp_path, [band_plot([-12, -11, -13]), port1, port2])
    path = tmp_path / sparam.RAW_NAME
    path.write_bytes(path.read_bytes()[:-40])
    assert sparam.main([str(tmp_path)]) == 1
