"""Figures of the filter and its loops, from simulated responses."""

import numpy as np


class MeasureError(ValueError):
    pass


def _curve(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 3 or values.shape != freq.shape:
        raise MeasureError(f"need matching 1-D frequency and value arrays, got {freq.shape} and {values.shape}")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise MeasureError("response holds NaN or infinite points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise strictly")
    return freq, values


def cutoff_below_peak(freq, gain_db, drop_db=3.0):
    """First frequency above the passband peak where the gain falls drop_db below that peak."""
    freq, gain_db = _curve(freq, gain_db)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - drop_db
    below = np.nonzero(gain_db[peak:] < level)[0]
    if below.size == 0:
        raise MeasureError(f"gain never falls {drop_db} dB below its peak")
    i = peak + below[0]
    x0, x1 = np.log(freq[i - 1]), np.log(freq[i])
    y0, y1 = gain_db[i - 1], gain_db[i]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def gain_at(freq, gain_db, at_hz):
    freq, gain_db = _curve(freq, gain_db)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz} Hz lies outside the sweep {freq[0]}..{freq[-1]} Hz")
    return float(np.interp(np.log(at_hz), np.log(freq), gain_db))


def attenuation_db(freq, gain_db, at_hz=2.5e6):
    """Gain at the lowest swept frequency (DC) less the gain at at_hz."""
    freq, gain_db = _curve(freq, gain_db)
    return gain_db[0] - gain_at(freq, gain_db, at_hz)


def ripple_pp_db(freq, gain_db, up_to_hz=0.8e6):
    freq, gain_db = _curve(freq, gain_db)
    if freq[-1] < up_to_hz:
        raise MeasureError(f"sweep ends below {up_to_hz} Hz")
    band = np.append(gain_db[freq < up_to_hz], gain_at(freq, gain_db, up_to_hz))
    return float(band.max() - band.min())


def _crossings(freq, magnitude):
    """Indices i where the magnitude passes through one between points i - 1 and i."""
    above = magnitude > 1
    return np.nonzero(above[1:] != above[:-1])[0] + 1


def _at_unity(freq, magnitude, values, i):
    m0, m1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    t = m0 / (m0 - m1)
    return values[i - 1] + t * (values[i] - values[i - 1])


def phase_margin_deg(freq, loop_gain):
    """Worst phase margin over every unity crossing of a negative-feedback loop gain T (T = -1 is instability).

    The phase is unwrapped and referred to the frequency of the largest |T|, where T must be positive. An
    integrator's loop gain rises from below unity at low frequency, so that point, not the lowest frequency,
    carries the sign. A loop that passes -180 degrees reads as a negative margin instead of wrapping round.
    """
    freq, loop_gain = _curve(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError("loop gain never rises above unity")
    crossings = _crossings(freq, magnitude)
    if not np.any(magnitude[crossings] < 1):
        raise MeasureError("loop gain never falls to unity")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if abs(phase[peak]) > 90:
        raise MeasureError(f"loop gain has phase {phase[peak]:.0f} deg at its largest, so its sign is wrong")
    return float(min(180.0 - abs(_at_unity(freq, magnitude, phase, i)) for i in crossings))


def unity_frequency(freq, gain):
    """Highest frequency at which a gain magnitude falls through one."""
    freq, gain = _curve(freq, gain)
    magnitude = np.abs(gain)
    falls = [i for i in _crossings(freq, magnitude) if magnitude[i] < 1]
    if not falls:
        raise MeasureError("gain never falls through unity")
    return float(np.exp(_at_unity(freq, magnitude, np.log(freq), falls[-1])))


def tone_amplitude(time, signal, tone_hz):
    """Amplitude of one tone by a DFT over a whole number of its periods at the end of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise MeasureError("need matching time and signal arrays")
    periods = np.floor((time[-1] - time[0]) * tone_hz)
    if periods < 1:
        raise MeasureError(f"record is shorter than one period of {tone_hz} Hz")
    start = time[-1] - periods / tone_hz
    grid = np.linspace(start, time[-1], int(periods * 64), endpoint=False)
    sampled = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * tone_hz * grid)
    return float(2 * np.abs(np.mean(sampled * phasor)))


def rejection_db(time, signal, pass_hz=250e3, stop_hz=2.5e6):
    """Passband tone against stopband tone, for tones of equal input amplitude."""
    stop = tone_amplitude(time, signal, stop_hz)
    if stop <= 0:
        raise MeasureError("stopband tone amplitude is zero")
    return float(20 * np.log10(tone_amplitude(time, signal, pass_hz) / stop))


def nearest_code(cutoff_by_code, target_hz=1.0e6):
    """The code whose cutoff lies nearest the target; ties go to the lower code."""
    if not cutoff_by_code:
        raise MeasureError("no codes were measured")
    return min(sorted(cutoff_by_code), key=lambda code: abs(cutoff_by_code[code] - target_hz))


def code_from_levels(levels, threshold):
    """Binary code from bit voltages, LSB first."""
    code = 0
    for bit, volts in enumerate(levels):
        if not np.isfinite(volts):
            raise MeasureError(f"bit {bit} level is not a number")
        code |= int(volts > threshold) << bit
    return code
