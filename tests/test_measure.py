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

def two_tones(time, low, high, phase=1.0):
    settled = time >= 4e-6
    transient = 0.3 * np.exp(-time / 0.3e-6) * np.sin(2 * np.pi * 0.9e6 * time)
    return (0.35 + low * np.sin(2 * np.pi * 500e3 * time) + high * np.sin(2 * np.pi * 1e6 * time + phase)
            + np.where(settled, 0.0, transient))


def uneven_time(stop):
    steps = np.tile([0.2e-9, 1.3e-9, 0.5e-9, 3.1e-9], 20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_tone_ratio_over_a_window():
    time = uneven_time(8e-6)
    signal = two_tones(time, 0.1, 0.0708)
    ratio = measure.tone_ratio_db(time, signal, 1e6, 500e3, 4e-6, 6e-6)
    assert ratio == pytest.approx(20 * np.log10(0.708), abs=0.01)
    assert measure.tone_ratio_db(time, signal, 500e3, 1e6, 4e-6, 6e-6) == pytest.approx(-ratio, abs=1e-9)


def test_tone_amplitude_is_the_peak():
    time = uneven_time(8e-6)
    assert measure.tone_amplitude(time, two_tones(time, 0.1, 0.05), 500e3, 4e-6, 6e-6) == pytest.approx(0.1, rel=1e-3)


def test_rejection_of_three_tones():
    time = np.linspace(0, 8e-6, 80001)
    signal = (0.3 + 0.2 * np.sin(2 * np.pi * 250e3 * time) + 0.14 * np.sin(2 * np.pi * 1e6 * time)
              + 0.002 * np.sin(2 * np.pi * 2.5e6 * time + 1))
    assert measure.tone_ratio_db(time, signal, 250e3, 2.5e6, 4e-6, 8e-6) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("start, stop", [(4e-6, 5.5e-6), (7e-6, 9e-6), (5e-6, 5e-6)])
def test_tone_window_must_hold_whole_periods_inside_the_record(start, stop):
    time = uneven_time(8e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_ratio_db(time, two_tones(time, 0.1, 0.07), 1e6, 500e3, start, stop)


def test_missing_reference_tone_fails():
    time = uneven_time(8e-6)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.tone_ratio_db(time, np.full_like(time, 0.35), 1e6, 500e3, 4e-6, 6e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_garbled_record_fails(garble):
    time = uneven_time(8e-6)
    signal = two_tones(time, 0.1, 0.07)
    if garble == "nan":
        signal[500] = np.nan
    elif garble == "short":
        signal = signal[:-1]
    else:
        time = time[::-1]
    with pytest.raises(measure.MeasureError):
        measure.tone_ratio_db(time, signal, 1e6, 500e3, 4e-6, 6e-6)


# CUTOFF FROM A TONE RATIO

def chebyshev_family(freq_tone=1e6, freq_reference=500e3):
    """Ideal ladder responses with cutoffs from 0.68 to 1.5 MHz, as {code: (ratio_db, cutoff_hz)}."""
    a, b = ladder.state_matrices()
    family = {}
    for code in range(32):
        cutoff = 1.5e6 * (0.68 / 1.5) ** (code / 31)
        output = np.abs(ladder.response(np.array([freq_tone, freq_reference]) * 1e6 / cutoff, a, b)[:, 3])
        family[code] = (20 * np.log10(output[0] / output[1]), cutoff)
    return family


def test_cutoff_from_ratio_of_known_filter():
    a, b = ladder.state_matrices()
    output = np.abs(ladder.response(np.array([1e6, 500e3]), a, b)[:, 3])
    ratio = 20 * np.log10(output[0] / output[1])
    cutoff, code = measure.cutoff_from_ratio(ratio, chebyshev_family())
    assert cutoff == pytest.approx(1.0e6, rel=2e-3)
    assert 15 < code < 17


def test_cutoff_from_ratio_in_both_orders():
    family = chebyshev_family()
    reversed_family = dict(reversed(list(family.items())))
    ratio = family[20][0]
    assert measure.cutoff_from_ratio(ratio, family) == pytest.approx((family[20][1], 20.0), rel=1e-9)
    assert measure.cutoff_from_ratio(ratio, reversed_family) == pytest.approx((family[20][1], 20.0), rel=1e-9)


def test_cutoff_from_ratio_takes_the_low_branch_past_the_ripple():
    family = chebyshev_family()
    ratios = [family[code][0] for code in range(32)]
    assert max(ratios) > ratios[0]
    cutoff, _ = measure.cutoff_from_ratio(ratios[0], family)
    assert 1.07e6 < cutoff < 1.3e6


@pytest.mark.parametrize("ratio", [3.0, -40.0, float("nan")])
def test_ratio_outside_the_family_fails(ratio):
    with pytest.raises(measure.MeasureError):
        measure.cutoff_from_ratio(ratio, chebyshev_family())


def test_cutoff_from_ratio_without_a_family_fails():
    with pytest.raises(measure.MeasureError):
        measure.cutoff_from_ratio(-3.0, {})
    with pytest.raises(measure.MeasureError):
        measure.cutoff_from_ratio(-3.0, {4: (-2.0, np.nan), 5: (-4.0, 0.9e6)})


# CODES

def test_nearest_code_in_both_orders():
    assert measure.nearest_code({14: 1.05e6, 15: 0.99e6, 16: 0.93e6}) == 15
    assert measure.nearest_code({16: 0.93e6, 15: 1.02e6, 14: 0.995e6}) == 14


def test_nearest_code_without_codes_fails():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code({})


def test_worst_shift_in_both_orders():
    assert measure.worst_shift(16, [17, 14, 16]) == 2
    assert measure.worst_shift(16, [16, 14, 17]) == 2
    assert measure.worst_shift(16, [16, 16, 15]) == 1


def test_worst_shift_without_values_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_shift(16, [])


def test_exact_code_interpolates_between_neighbours():
    assert measure.exact_code({14: 1.05e6, 15: 1.01e6, 16: 0.97e6}) == pytest.approx(15.25)
    assert measure.exact_code({16: 0.97e6, 15: 1.01e6, 14: 1.05e6}) == pytest.approx(15.25)
    assert measure.exact_code({9: 1.004e6, 10: 0.974e6}) == pytest.approx(9 + 4 / 30)


def test_exact_code_needs_a_bracket_of_neighbours():
    with pytest.raises(measure.MeasureError):
        measure.exact_code({14: 1.05e6, 15: 1.02e6})
    with pytest.raises(measure.MeasureError):
        measure.exact_code({14: 1.05e6, 16: 0.95e6})
    with pytest.raises(measure.MeasureError):
        measure.exact_code({14: 1.05e6, 15: float("nan")})


def test_replica_crossing_from_two_trials():
    def held(code):                        # 17.7 fixed units, crossing at code 15.3
        return 0.35 * (17.7 + 15.3) / (17.7 + code)

    assert measure.replica_crossing((14, held(14)), (15, held(15)), 0.35) == pytest.approx(15.3)
    assert measure.replica_crossing((17, held(17)), (14, held(14)), 0.35) == pytest.approx(15.3)
    assert measure.replica_crossing((9, held(9)), (10, held(10)), 0.35 * 33 / 27.7) == pytest.approx(10, abs=1e-9)


def test_replica_crossing_refuses_what_places_none():
    with pytest.raises(measure.MeasureError):
        measure.replica_crossing((9, float("nan")), (10, 0.3), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.replica_crossing((9, 0.3), (9, 0.31), 0.35)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.replica_crossing((9, 0.30), (10, 0.31), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.replica_crossing((9, 0.3), (10, 0.29), 0.0)


@pytest.mark.parametrize("code, trials", [(16, (18, 17)), (15, (14, 15)), (0, (2, 1)), (31, (30, 31)), (9, (10, 9))])
def test_last_trials_of_a_search(code, trials):
    assert measure.last_trials(code) == trials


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
