from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0
PHASE_COUNT = 64
GATE_TOLERANCE = 5e-3         # V, frozen quad-gate voltage against its transient target
LINEARITY_TOLERANCE = 0.05    # 10 mV transfer against the 5 mV one
TRANSFER_RISE_TOLERANCE = 0.10
RISE_LOW = 100e3
SPOT = 1e6
RISE_HIGH = 2e6

FIXED_KINDS = ("quad", "load", "lo_buffer")
COMMUTATED_KINDS = ("transconductor", "degeneration", "injection", "sink")


class NoiseError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    thermal: np.ndarray                 # V^2/Hz at the IF output, one value a phase
    flicker: np.ndarray                 # V^2/Hz at the IF output, phases by frequencies
    gate_flicker: np.ndarray = None     # V^2/Hz at the gate at the crossing, quad only
    transfer: float = None              # output DC volts per volt of threshold offset, quad only


@dataclass
class Estimate:
    f_fe: float
    f_dsb: float
    nf_dsb_db: float
    flicker_rise_db: float
    mixer_noise: np.ndarray             # N_mix at each frequency
    plain_noise: np.ndarray             # power averages at each frequency
    nf_plain_db: float
    flicker_rise_plain_db: float


# CHECKS

def _finite(name, values, least=None):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or holds NaN or infinite values")
    if least is not None and np.any(values < least):
        raise NoiseError(f"{name} holds values under {least}")
    return values


def check_phases(target, measured, tolerance=GATE_TOLERANCE, count=PHASE_COUNT):
    target = _finite("quad-gate target", target)
    measured = _finite("quad-gate voltage", measured)
    if target.shape != (count,) or measured.shape != (count,):
        raise NoiseError(f"expected {count} phases, got {target.shape} targets "
                         f"and {measured.shape} frozen voltages")
    miss = np.abs(measured - target)
    worst = int(np.argmax(miss))
    if miss[worst] > tolerance:
        raise NoiseError(
            f"phase {worst} froze the quad gates at {measured[worst] * 1e3:.2f} mV against "
            f"{target[worst] * 1e3:.2f} mV, {miss[worst] * 1e3:.2f} mV off "
            f"(limit {tolerance * 1e3:.1f} mV)")
    return target


def frequency_index(frequencies, frequency):
    match = np.flatnonzero(np.abs(frequencies / frequency - 1) < 1e-6)
    if len(match) == 0:
        raise NoiseError(f"no noise point at {frequency:.6g} Hz")
    return int(match[0])


def _check_device(device, phases, frequencies):
    if device.kind not in FIXED_KINDS + COMMUTATED_KINDS:
        raise NoiseError(f"{device.name}: unknown kind {device.kind!r}")
    thermal = _finite(f"{device.name} thermal", device.thermal, least=0)
    flicker = _finite(f"{device.name} flicker", device.flicker, least=0)
    if thermal.shape != (phases,):
        raise NoiseError(f"{device.name}: thermal has shape {thermal.shape}, not ({phases},)")
    if flicker.shape != (phases, len(frequencies)):
        raise NoiseError(f"{device.name}: flicker has shape {flicker.shape}, "
                         f"not ({phases}, {len(frequencies)})")

    if device.kind != "quad":
        if device.gate_flicker is not None or device.transfer is not None:
            raise NoiseError(f"{device.name}: only quad devices take a gate flicker and transfer")
        return thermal, flicker, None, None

    if device.gate_flicker is None or device.transfer is None:
        raise NoiseError(f"{device.name}: quad device needs its gate flicker and its transfer")
    gate_flicker = _finite(f"{device.name} gate flicker", device.gate_flicker, least=0)
    if gate_flicker.shape != (len(frequencies),):
        raise NoiseError(f"{device.name}: gate flicker has shape {gate_flicker.shape}")
    transfer = float(_finite(f"{device.name} transfer", device.transfer))
    if transfer == 0:
        raise NoiseError(f"{device.name}: threshold offset moved nothing at the output")
    return thermal, flicker, gate_flicker, transfer


# QUAD TRANSFER

def offset_transfer(plus_10, minus_10, plus_5, minus_5, tolerance=LINEARITY_TOLERANCE):
    """Output DC change per volt of threshold offset, from the plus and minus 10 mV runs."""
    levels = _finite("offset run levels", [plus_10, minus_10, plus_5, minus_5])
    transfer = (levels[0] - levels[1]) / 20e-3
    small = (levels[2] - levels[3]) / 10e-3
    if transfer == 0 or small == 0:
        raise NoiseError("threshold offset moved nothing at the output")
    if abs(transfer / small - 1) > tolerance:
        raise NoiseError(f"transfer is {transfer:.4g} V/V at 10 mV and {small:.4g} V/V at 5 mV, "
                         f"beyond {tolerance:.0%} of each other")
    return transfer


def check_transfer_rise(base, raised, capacitance, lo_frequency, load_resistance,
                        tolerance=TRANSFER_RISE_TOLERANCE):
    """Added source-node capacitance must raise the transfer by 2 C f_LO R_L."""
    expected = 2 * capacitance * lo_frequency * load_resistance
    rise = abs(raised) - abs(base)
    if abs(rise - expected) > tolerance * expected:
        raise NoiseError(f"transfer rose by {rise:.4g} V/V, expected {expected:.4g} V/V "
                         f"within {tolerance:.0%}")
    return rise


# FRONT END

def front_end_factor(total, source, temperature_c):
    """Noise factor with the source resistor referred to T0 while the circuit stays at T."""
    total = float(_finite("front-end total noise", total, least=0))
    source = float(_finite("source resistor noise", source, least=0))
    temperature = float(_finite("temperature", temperature_c)) + 273.15
    if source == 0:
        raise NoiseError("source resistor makes no noise at the gates")
    if total < source:
        raise NoiseError(f"total noise {total:.4g} is under the source's share {source:.4g}")
    if temperature <= 0:
        raise NoiseError(f"temperature {temperature_c} C is below absolute zero")
    return 1 + (total - source) / (source * T0 / temperature)


# MIXER

def signs(kind, gate_target):
    if kind in COMMUTATED_KINDS:
        return np.sign(gate_target)
    return np.ones_like(gate_target)


def device_terms(device, frequencies, gate_target):
    """One device's thermal power averaged over the phases and its flicker at each frequency.

    The flicker transfer is averaged with its sign before squaring, and a quad device takes its
    gate flicker times the square of its offset transfer instead.
    """
    gate_target = np.asarray(gate_target, dtype=float)
    thermal, flicker, gate_flicker, transfer = _check_device(device, len(gate_target), frequencies)
    if device.kind == "quad":
        return np.mean(thermal), gate_flicker * transfer**2
    sign = signs(device.kind, gate_target)[:, None]
    return np.mean(thermal), np.mean(sign * np.sqrt(flicker), axis=0) ** 2


def mixer_noise(devices, frequencies, gate_target):
    """N_mix at each frequency: thermal power averaged, signed flicker transfer averaged before squaring."""
    frequencies = _finite("frequencies", frequencies, least=0)
    if not devices:
        raise NoiseError("no mixer device given")

    total = np.zeros(len(frequencies))
    for device in devices:
        thermal, flicker = device_terms(device, frequencies, gate_target)
        total += thermal + flicker
    return total


def plain_average(devices, frequencies, phases=PHASE_COUNT):
    frequencies = _finite("frequencies", frequencies, least=0)
    if not devices:
        raise NoiseError("no mixer device given")
    total = np.zeros(len(frequencies))
    for device in devices:
        thermal, flicker, _, _ = _check_device(device, phases, frequencies)
        total += np.mean(thermal) + np.mean(flicker, axis=0)
    return total


# ESTIMATE

def source_noise(gain_db):
    """Output density of a 50 ohm source at T0 in both sidebands, 2 k T0 Rs G^2."""
    gain = 10 ** (gain_db / 20)
    return 2 * BOLTZMANN * T0 * SOURCE_RESISTANCE * gain**2


def _figures(noise, frequencies, gain_db, f_fe):
    unit = source_noise(gain_db)
    low, spot, high = (frequency_index(frequencies, frequency)
                       for frequency in (RISE_LOW, SPOT, RISE_HIGH))
    f_dsb = f_fe + noise[spot] / unit
    rise = 10 * np.log10((unit * f_fe + noise[low]) / (unit * f_fe + noise[high]))
    return f_dsb, rise


def noise_estimate(devices, frequencies, gate_target, gate_measured, gain_db, f_fe):
    gate_target = check_phases(gate_target, gate_measured)
    frequencies = _finite("frequencies", frequencies, least=0)
    gain_db = float(_finite("gain", gain_db))
    f_fe = float(_finite("front-end noise factor", f_fe, least=1))

    mixer = mixer_noise(devices, frequencies, gate_target)
    plain = plain_average(devices, frequencies, len(gate_target))
    f_dsb, rise = _figures(mixer, frequencies, gain_db, f_fe)
    f_plain, rise_plain = _figures(plain, frequencies, gain_db, f_fe)
    return Estimate(f_fe=f_fe, f_dsb=f_dsb, nf_dsb_db=10 * np.log10(f_dsb),
                    flicker_rise_db=rise, mixer_noise=mixer, plain_noise=plain,
                    nf_plain_db=10 * np.log10(f_plain), flicker_rise_plain_db=rise_plain)
