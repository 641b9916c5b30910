import numpy as np

SOURCE_RESISTANCE = 50.0
SWAPPED_LIMIT_DEG = 90.0


class MeasurementError(ValueError):
    pass


# WINDOW

def _window(time, signal, frequency, start, stop, least_periods=1):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasurementError(f"time has shape {time.shape}, signal {signal.shape}")
    if len(time) < 2:
        raise MeasurementError("record holds fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase monotonically")
    if not frequency > 0:
        raise MeasurementError(f"analysis frequency {frequency} Hz is not positive")
    if not stop > start:
        raise MeasurementError(f"window {start} to {stop} s is empty")

    # Allow one part in 1e9 at the record ends, because window edges given in ns
    # can round just past the last point.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")

    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1.0):
        raise MeasurementError(
            f"window holds {periods:.6f} periods of {frequency:.6g} Hz, not a whole number")
    if round(periods) < least_periods:
        raise MeasurementError(f"window holds {periods:.3f} periods, fewer than {least_periods}")

    # cut the record at the window edges
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal.real)
    if np.iscomplexobj(signal):
        edges = edges + 1j * np.interp([start, stop], time, signal.imag)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_signal = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    if len(window_time) < 8 * round(periods):
        raise MeasurementError(
            f"window holds {len(window_time)} points for {round(periods)} periods, too coarse")
    return window_time, window_signal


def _segment_weights(theta):
    # Series below 0.01 rad, where the closed forms lose digits to cancellation.
    theta = np.asarray(theta, dtype=float)
    small = np.abs(theta) < 1e-2
    safe = np.where(small, 1.0, theta)
    rotation = np.exp(-1j * safe)
    whole = (1 - rotation) / (1j * safe)
    late = (whole - rotation) / (1j * safe)
    series_whole = 1 - 1j * theta / 2 - theta**2 / 6 + 1j * theta**3 / 24 + theta**4 / 120
    series_late = 0.5 - 1j * theta / 3 - theta**2 / 8 + 1j * theta**3 / 30 + theta**4 / 144
    whole = np.where(small, series_whole, whole)
    late = np.where(small, series_late, late)
    return whole - late, late


# TONES

def tone_phasor(time, signal, frequency, start, stop):
    """Complex amplitude A exp(j phi) of A cos(2 pi f t + phi), with t the absolute time.

    The record is taken as piecewise linear and its product with exp(-j 2 pi f t) is
    integrated exactly over the window, so an uneven time grid needs no resampling.
    """
    window_time, window_signal = _window(time, signal, frequency, start, stop)
    omega = 2 * np.pi * frequency
    step = np.diff(window_time)
    early, late = _segment_weights(omega * step)
    rotation = np.exp(-1j * omega * window_time[:-1])
    integral = np.sum(rotation * step * (window_signal[:-1] * early + window_signal[1:] * late))
    return 2 * integral / (stop - start)


def window_mean(time, signal, start, stop, period):
    window_time, window_signal = _window(time, signal, 1 / period, start, stop)
    step = np.diff(window_time)
    return np.sum(step * (window_signal[:-1] + window_signal[1:]) / 2) / (stop - start)


def available_amplitude(power_dbm, resistance=SOURCE_RESISTANCE):
    """Peak voltage across a matched load, half the source EMF."""
    power = 10 ** ((power_dbm - 30) / 10)
    return np.sqrt(2 * resistance * power)


def conversion_gain_db(time, if_differential, if_frequency, rf_power_dbm, start, stop,
                       resistance=SOURCE_RESISTANCE):
    amplitude = abs(tone_phasor(time, if_differential, if_frequency, start, stop))
    if amplitude == 0:
        raise MeasurementError("no IF tone in the window")
    return 20 * np.log10(amplitude / available_amplitude(rf_power_dbm, resistance))


# POLARITY

def commutated_reference(gate_differential, lo_differential):
    return np.sign(lo_differential) * np.asarray(gate_differential)


def if_phase_deg(time, if_differential, gate_differential, lo_differential,
                 if_frequency, start, stop):
    """Phase of the IF output against sign(lo) times the gate signal, at the IF.

    The coherent DFT at the IF is the low-pass of the commutated reference. A correct
    mixer reads near 0 degrees plus its output pole's lag, a swapped output near 180.
    """
    reference = tone_phasor(time, commutated_reference(gate_differential, lo_differential),
                            if_frequency, start, stop)
    output = tone_phasor(time, if_differential, if_frequency, start, stop)
    if abs(reference) == 0 or abs(output) == 0:
        raise MeasurementError("reference or output holds no IF tone, phase undefined")
    return float(np.degrees(np.angle(output / reference)))


def polarity_swapped(phase_deg, limit_deg=SWAPPED_LIMIT_DEG):
    if not np.isfinite(phase_deg):
        raise MeasurementError(f"IF phase {phase_deg} is not a number")
    return abs(phase_deg) > limit_deg
