"""Behavioural model of gopowersense: the signal path as equations, with parameters from block simulations."""

import math

import numpy as np

CHOP_FREQUENCY = 20e3
HALF_PERIOD = 0.5 / CHOP_FREQUENCY
CIN_UNITS = 21
CF_UNITS = 1
FULL_SCALE_OUTPUT = 0.2


class ModelError(Exception):
    pass


def capacitive_gain(capacitances, driven):
    """Closed-loop gain of the front end with an ideal OTA, from the capacitances at the OTA inputs.

    capacitances maps a pair of nets to farads. The OTA holds gp and gn equal, the common-mode loop holds
    the output common mode, and `driven` is the Cin bottom plate that carries the input (cp in phase 1, cn
    in phase 2). Nets other than the inputs, the outputs and the driven plate stay where they are.
    """
    def between(first, second):
        return capacitances.get((first, second), 0.0) + capacitances.get((second, first), 0.0)

    def total(node, partner):
        return sum(value for pair, value in capacitances.items() if node in pair and partner not in pair)

    # charge at gp and gn, against the common input step x and the output Vo = fbp - fbn
    matrix, drive = [], []
    for node, partner in (("gp", "gn"), ("gn", "gp")):
        to_fbp = between(node, "fbp") + between(node, "outp")
        to_fbn = between(node, "fbn") + between(node, "outn")
        matrix.append([total(node, partner), -(to_fbp - to_fbn) / 2])
        drive.append(between(node, driven))
    if abs(np.linalg.det(matrix)) < 1e-60:
        raise ModelError("the capacitances leave the front end without feedback")
    _, output = np.linalg.solve(matrix, drive)
    return output if driven == "cp" else -output


def loop_gain_factor(loop_gain):
    """Share of the ideal closed-loop gain that a finite DC loop gain keeps."""
    return 1.0 if math.isinf(loop_gain) else loop_gain / (1.0 + loop_gain)


def settling_factor(terms, half_period=HALF_PERIOD):
    """Share of the settled output that survives averaging over a half period.

    Each term (a, tau) is an exponential a exp(-t/tau) of the settled value that the output lacks after a
    chopper edge. A step from -V to +V through one pole is the term (2, tau), which costs about 4 tau/T.
    """
    lost = sum(a * tau * (1.0 - math.exp(-half_period / tau)) for a, tau in terms)
    return 1.0 - lost / half_period


def front_end_gain(cin_cf, loop_gain=math.inf, terms=(), half_period=HALF_PERIOD):
    """Demodulated gain of the chopped front end: capacitor ratio, finite loop gain and settling."""
    return cin_cf * loop_gain_factor(loop_gain) * settling_factor(terms, half_period)


def backend_gain(rl, rdeg, af, gm_error=0.0):
    """Differential gain of the V-to-I and both filters into their loads, 2 RL Af / Rdeg."""
    return 2.0 * rl * af / rdeg * (1.0 + gm_error)


def transfer_curve(vd, front_gain, back_gain, vtoi_input=None, vtoi_shape=None):
    """Differential output against the input Vd.

    The front end is linear. vtoi_shape gives the V-to-I's differential current at vtoi_input, scaled to
    the slope of its end points, so that its bend alone reaches the output.
    """
    vdem = front_gain * np.asarray(vd, dtype=float)
    if vtoi_shape is None:
        return back_gain * vdem
    if np.min(vdem) < vtoi_input[0] or np.max(vdem) > vtoi_input[-1]:
        raise ModelError(f"the front end reaches {np.max(np.abs(vdem)) * 1e3:.1f} mV, beyond the V-to-I sweep")
    return back_gain * np.interp(vdem, vtoi_input, vtoi_shape)


def slope(vd, vout, low, high):
    """Gain between two input points of a transfer curve."""
    return (np.interp(high, vd, vout) - np.interp(low, vd, vout)) / (high - low)


def end_point_deviation(vd, vout):
    """Distance of each point from the end-point line, in % of the full-scale output."""
    vd, vout = np.asarray(vd, dtype=float), np.asarray(vout, dtype=float)
    span = vout[-1] - vout[0]
    if span == 0:
        raise ModelError("the transfer curve has no span")
    line = vout[0] + span * (vd - vd[0]) / (vd[-1] - vd[0])
    return 100.0 * (vout - line) / FULL_SCALE_OUTPUT


def integral_nonlinearity(vd, vout):
    """Largest distance from the end-point line, in % of the full-scale output."""
    return float(np.max(np.abs(end_point_deviation(vd, vout))))


def charge_injection_offset(charge_per_period, source_resistance, chop_frequency=CHOP_FREQUENCY):
    """Input offset from the differential charge that the input chopper pumps through the source each period.

    The charge flows out of one pin and into the other as a mean current, so the drop across the two
    source resistors appears as an input voltage.
    """
    return source_resistance * charge_per_period * chop_frequency


def referred_backend_offset(backend_offset_out, front_gain):
    """Output offset of the unchopped back end, referred to the input through the front end."""
    return backend_offset_out / front_gain


def square_wave(amplitude, count):
    """Complex amplitudes of the first `count` harmonics of a square wave of +-amplitude."""
    return [4 * amplitude / (math.pi * k) / 1j if k % 2 else 0j for k in range(1, count + 1)]


def low_pass(frequency, corner):
    """First-order low-pass response of an ideal filter."""
    return 1.0 / (1.0 + 1j * np.asarray(frequency, dtype=float) / corner)


def harmonics(samples):
    """Complex amplitudes of the harmonics of one period of uniform samples, the mean left out."""
    spectrum = np.fft.rfft(np.asarray(samples, dtype=float)) / len(samples)
    return 2 * spectrum[1:]


def ripple_peak_to_peak(amplitudes, gain, response, points=2000):
    """Peak-to-peak of a periodic signal after the back end's gain and the filter's response at its harmonics."""
    if len(response) != len(amplitudes):
        raise ModelError(f"{len(amplitudes)} harmonics against a response at {len(response)}")
    k = np.arange(1, len(amplitudes) + 1)
    passed = gain * np.asarray(amplitudes) * np.asarray(response)
    phase = 2 * np.pi * np.outer(np.arange(points) / points, k)
    wave = np.real(np.exp(1j * phase) @ passed)
    return float(np.max(wave) - np.min(wave))


def chopped_floor(frequency, density, chop_frequency=CHOP_FREQUENCY):
    """Baseband density of the chopped front end, from the unchopped path's density without flicker.

    Demodulation by a square wave folds the density at each odd harmonic k f_ch down with weight
    8/(pi k)^2; the weights add to one, so a white density is kept.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[-1] < chop_frequency:
        raise ModelError("the density does not reach the chopper frequency")
    k = np.arange(1, int(frequency[-1] / chop_frequency) + 1, 2)
    weights = 8 / (math.pi * k) ** 2
    return math.sqrt(np.sum(weights * np.interp(k * chop_frequency, frequency, density) ** 2))


def integrated_noise(density, low=0.1, high=100.0, corner=math.inf):
    """RMS of a white density from low to high through one filter pole."""
    if math.isinf(corner):
        bandwidth = high - low
    else:
        bandwidth = corner * (math.atan(high / corner) - math.atan(low / corner))
    return density * math.sqrt(bandwidth)
