"""Figures of the filter and its loops, from simulated responses."""

import numpy as np


class MeasureError(ValueError):
    pass


def _curve(axis, values, name="frequency"):
    """Checked arrays of a sampled curve: a 1-D axis that rises strictly and finite values of the same shape."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    if axis.ndim != 1 or axis.size < 3 or values.shape != axis.shape:
        raise MeasureError(f"need matching 1-D {name} and value arrays, got {axis.shape} and {values.shape}")
    if not np.all(np.isfinite(axis)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} curve holds NaN or infinite points")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return axis, values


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


def _crossings(magnitude):
    """Indices i where the magnitude passes through one between points i - 1 and i."""
    above = magnitude > 1
    return np.nonzero(above[1:] != above[:-1])[0] + 1


def _at_unity(magnitude, values, i):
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
    crossings = _crossings(magnitude)
    if not np.any(magnitude[crossings] < 1):
        raise MeasureError("loop gain never falls to unity")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if abs(phase[peak]) > 90:
        raise MeasureError(f"loop gain has phase {phase[peak]:.0f} deg at its largest, so its sign is wrong")
    return float(min(180.0 - abs(_at_unity(magnitude, phase, i)) for i in crossings))


def unity_frequency(freq, gain):
    """Highest frequency at which a gain magnitude falls through one."""
    freq, gain = _curve(freq, gain)
    magnitude = np.abs(gain)
    falls = [i for i in _crossings(magnitude) if magnitude[i] < 1]
    if not falls:
        raise MeasureError("gain never falls through unity")
    return float(np.exp(_at_unity(magnitude, np.log(freq), falls[-1])))


def tone_amplitude(time, signal, tone_hz, start_s, stop_s):
    """Amplitude of one tone by a DFT over start_s..stop_s, which must hold a whole number of its periods."""
    time, signal = _curve(time, np.asarray(signal, dtype=float), "time")
    if time.size < 16:
        raise MeasureError("need at least 16 points of time and signal")
    if not time[0] <= start_s < stop_s <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start_s}..{stop_s} s lies outside the record {time[0]}..{time[-1]} s")
    periods = (stop_s - start_s) * tone_hz
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasureError(f"window holds {periods:.4f} periods of {tone_hz} Hz, not a whole number")
    grid = np.linspace(start_s, stop_s, int(round(periods)) * 256, endpoint=False)
    sampled = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * tone_hz * grid)
    return float(2 * np.abs(np.mean(sampled * phasor)))


def tone_ratio_db(time, signal, tone_hz, reference_hz, start_s, stop_s):
    """Level of one tone against a reference tone over the same window, for tones of equal input."""
    floor = 1e-6 * np.max(np.abs(np.asarray(signal, dtype=float)))
    amplitudes = {}
    for freq in (tone_hz, reference_hz):
        amplitudes[freq] = tone_amplitude(time, signal, freq, start_s, stop_s)
        if not amplitudes[freq] > floor:
            raise MeasureError(f"tone at {freq} Hz is missing")
    return float(20 * np.log10(amplitudes[tone_hz] / amplitudes[reference_hz]))


def cutoff_from_ratio(ratio_db, family):
    """Cutoff and fractional code at which the codes' AC tone ratio equals ratio_db.

    family maps each code to (ratio_db, cutoff_hz) from AC at the same two
    frequencies. Above about 1.2 MHz both tones sit in the passband ripple and
    the ratio falls again, so only the branch that rises from the lowest cutoff
    is used. A ratio there maps above 1.07 MHz on either branch.
    """
    if not np.isfinite(ratio_db):
        raise MeasureError("tone ratio is not a number")
    points = sorted((cutoff, ratio, code) for code, (ratio, cutoff) in family.items())
    if not all(np.isfinite(value) for point in points for value in point[:2]):
        raise MeasureError("AC family holds NaN or infinite points")
    branch = points[:1]
    for point in points[1:]:
        if point[1] <= branch[-1][1]:
            break
        branch.append(point)
    if len(branch) < 2:
        raise MeasureError("AC family has fewer than two codes on a rising branch")
    cutoff, ratio, code = (np.array(column, dtype=float) for column in zip(*branch))
    if not ratio[0] <= ratio_db <= ratio[-1]:
        raise MeasureError(f"tone ratio {ratio_db:.3f} dB lies outside the codes' {ratio[0]:.3f}..{ratio[-1]:.3f} dB")
    return float(np.interp(ratio_db, ratio, cutoff)), float(np.interp(ratio_db, ratio, code))


def worst_shift(reference, others):
    """Largest distance of any value in others from the reference."""
    if len(others) == 0:
        raise MeasureError("no values to compare")
    return max(abs(value - reference) for value in others)


def nearest_code(cutoff_by_code, target_hz=1.0e6):
    """The code whose cutoff lies nearest the target; ties go to the lower code."""
    if not cutoff_by_code:
        raise MeasureError("no codes were measured")
    return min(sorted(cutoff_by_code), key=lambda code: abs(cutoff_by_code[code] - target_hz))


def exact_code(cutoff_by_code, target_hz=1.0e6):
    """Fractional code where the cutoff meets the target, linear in the cutoff between the two codes around it.

    Half a code above it lies the point where the nearest code changes.
    """
    codes = sorted(cutoff_by_code)
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = cutoff_by_code[low], cutoff_by_code[high]
        if not (np.isfinite(f_low) and np.isfinite(f_high)):
            raise MeasureError(f"cutoff of code {low} or {high} is not a number")
        if high == low + 1 and f_low >= target_hz > f_high:
            return low + (f_low - target_hz) / (f_low - f_high)
    raise MeasureError(f"no two neighbouring codes bracket {target_hz} Hz")


def replica_crossing(first, second, reference_v):
    """Fractional code at which the held ramp would equal the reference, from two trials (code, held volts).

    The held voltage goes as 1 / (fixed + code) for one charge, so its inverse
    is straight in the code and two trials place the crossing without the
    fixed part.
    """
    (code_a, held_a), (code_b, held_b) = first, second
    values = (held_a, held_b, reference_v)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"held ramps {held_a}, {held_b} V against {reference_v} V place no crossing")
    if code_a == code_b or held_a == held_b:
        raise MeasureError(f"trials {code_a} and {code_b} at {held_a} and {held_b} V place no crossing")
    slope = (1 / held_b - 1 / held_a) / (code_b - code_a)
    if slope <= 0:
        raise MeasureError(f"held ramp does not fall from code {code_a} to {code_b}")
    return code_a + (1 / reference_v - 1 / held_a) / slope


def last_trials(code):
    """Trial codes of the search's last two steps for a final code."""
    return (code & ~3) | 2, code | 1


def code_from_levels(levels, threshold):
    """Binary code from bit voltages, LSB first."""
    code = 0
    for bit, volts in enumerate(levels):
        if not np.isfinite(volts):
            raise MeasureError(f"bit {bit} level is not a number")
        code |= int(volts > threshold) << bit
    return code
