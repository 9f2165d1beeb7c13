import numpy as np
import pytest

from lpf import ladder, measure


def first_order_db(freq, corner_hz):
    return -10 * np.log10(1 + (freq / corner_hz) ** 2)


# CUTOFF

def test_cutoff_of_first_order_lowpass():
    freq = np.logspace(3, 8, 2001)
    assert measure.cutoff_below_peak(freq, first_order_db(freq, 1.0e6)) == pytest.approx(1.0e6, rel=5e-3)


def test_cutoff_is_taken_below_the_peak_not_below_dc():
    freq = np.logspace(4, 7, 3001)
    a, b = ladder.state_matrices()
    output = np.abs(ladder.response(freq, a, b)[:, 3])
    gain_db = 20 * np.log10(output / output[0])
    assert measure.cutoff_below_peak(freq, gain_db) == pytest.approx(1.0e6, rel=3e-3)


def test_cutoff_without_a_drop_fails():
    freq = np.logspace(3, 5, 50)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.cutoff_below_peak(freq, first_order_db(freq, 1.0e6))


# ATTENUATION AND RIPPLE

def test_attenuation_of_first_order_lowpass():
    freq = np.logspace(3, 8, 2001)
    expected = 10 * np.log10(1 + 2.5 ** 2)
    assert measure.attenuation_db(freq, first_order_db(freq, 1.0e6)) == pytest.approx(expected, abs=0.01)


def test_attenuation_is_relative_to_dc():
    freq = np.logspace(3, 8, 2001)
    shifted = first_order_db(freq, 1.0e6) + 6.0
    assert measure.attenuation_db(freq, shifted) == pytest.approx(8.60, abs=0.01)


def test_ripple_of_known_wave():
    freq = np.linspace(1e3, 1e6, 5001)
    gain_db = 0.5 * np.sin(2 * np.pi * freq / 2e5)
    assert measure.ripple_pp_db(freq, gain_db) == pytest.approx(1.0, abs=1e-3)


def test_ripple_ignores_stopband():
    freq = np.linspace(1e3, 2e6, 5001)
    gain_db = np.where(freq < 0.9e6, 0.0, -20.0)
    assert measure.ripple_pp_db(freq, gain_db) == pytest.approx(0.0, abs=1e-9)


def test_ripple_needs_the_whole_band():
    freq = np.linspace(1e3, 5e5, 100)
    with pytest.raises(measure.MeasureError, match="ends below"):
        measure.ripple_pp_db(freq, np.zeros_like(freq))


# PHASE MARGIN

def two_pole_loop(freq, gain, pole1, pole2):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(2, 10, 4001)
    loop = two_pole_loop(freq, 1e4, 1e4, 2e8)
    unity = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 2e8))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.3)
    assert 55 < expected < 70


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(2, 10, 401)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin_deg(freq, -two_pole_loop(freq, 1e4, 1e4, 2e8))


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(2, 4, 101)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin_deg(freq, two_pole_loop(freq, 1e4, 1e6, 2e8))


# TONES

def test_rejection_of_two_tones():
    time = np.linspace(0, 8e-6, 80001)
    signal = 0.3 + 0.2 * np.sin(2 * np.pi * 250e3 * time) + 0.002 * np.sin(2 * np.pi * 2.5e6 * time + 1)
    assert measure.rejection_db(time, signal) == pytest.approx(40.0, abs=0.05)
    swapped = 0.3 + 0.002 * np.sin(2 * np.pi * 250e3 * time) + 0.2 * np.sin(2 * np.pi * 2.5e6 * time)
    assert measure.rejection_db(time, swapped) == pytest.approx(-40.0, abs=0.05)


def test_tone_needs_a_whole_period():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 250e3 * time), 250e3)


# CODES

def test_nearest_code_in_both_orders():
    assert measure.nearest_code({14: 1.05e6, 15: 0.99e6, 16: 0.93e6}) == 15
    assert measure.nearest_code({16: 0.93e6, 15: 1.02e6, 14: 0.995e6}) == 14


def test_nearest_code_without_codes_fails():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code({})


def test_code_from_levels_is_lsb_first():
    assert measure.code_from_levels([1.2, 0.0, 0.0, 0.0, 1.2], 0.6) == 17
    assert measure.code_from_levels([0.0, 1.2, 1.2, 1.2, 0.0], 0.6) == 14


# GARBLED INPUT

@pytest.mark.parametrize("freq, gain", [
    ([1e3, 1e4], [0.0, -1.0]),
    ([1e3, 1e4, 1e5], [0.0, np.nan, -3.0]),
    ([1e5, 1e4, 1e3], [0.0, -1.0, -5.0]),
    ([1e3, 1e4, 1e5], [0.0, -1.0]),
])
def test_garbled_response_fails(freq, gain):
    with pytest.raises(measure.MeasureError):
        measure.cutoff_below_peak(freq, gain)


def test_code_from_unreadable_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([1.2, float("nan"), 0, 0, 0], 0.6)


# EVERY UNITY CROSSING

def test_phase_margin_past_minus_180_is_negative():
    freq = np.logspace(2, 10, 4001)
    # Three poles well below crossover: the phase passes -180 before unity.
    loop = 1e6 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e5) * (1 + 1j * freq / 3e5))
    margin = measure.phase_margin_deg(freq, loop)
    assert margin < -20


def test_phase_margin_takes_the_worst_crossing():
    freq = np.logspace(2, 10, 8001)
    base = two_pole_loop(freq, 1e4, 1e4, 2e8)
    # A resonant bump above the first crossing lifts the gain through unity twice more, near -180 degrees.
    bump = 1 + 40 / (1 - (freq / 5e8) ** 2 + 1j * freq / 5e8 / 30)
    assert measure.phase_margin_deg(freq, base) > 55
    assert measure.phase_margin_deg(freq, base * bump) < measure.phase_margin_deg(freq, base) - 20


def test_unity_frequency_of_one_pole_gain():
    freq = np.logspace(3, 10, 2001)
    gain = 1e4 / (1 + 1j * freq / 1e4)
    assert measure.unity_frequency(freq, gain) == pytest.approx(1e8, rel=0.01)
    assert measure.unity_frequency(freq, 2 * gain) == pytest.approx(2e8, rel=0.01)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.unity_frequency(freq[:100], gain[:100])


def test_phase_margin_of_an_integrator_loop_that_rises_from_zero():
    freq = np.logspace(2, 10, 4001)
    # A zero at DC: |T| starts below unity, rises past it near 1 kHz and falls at about 100 MHz.
    loop = two_pole_loop(freq, 1e4, 1e4, 2e8) * (1j * freq / 1e3) / (1 + 1j * freq / 1e3)
    falling = measure.phase_margin_deg(freq, two_pole_loop(freq, 1e4, 1e4, 2e8))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(falling, abs=0.5)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin_deg(freq, -loop)
