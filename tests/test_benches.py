import numpy as np
import pytest

from lpf import measure, spice
from lpf.bench import common, noise


def test_code_sets_bits_lsb_first():
    lines = common.code_alters(5, 1.2).splitlines()
    assert lines == ["alter vb0 dc = 1.2", "alter vb1 dc = 0", "alter vb2 dc = 1.2",
                     "alter vb3 dc = 0", "alter vb4 dc = 0"]


def test_supply_square_is_50_mvpp_at_10_mhz():
    wave = noise.square(1.2, 13.0)
    assert wave.startswith("pulse(1.1750 1.2250 13.000n 2.0n 2.0n 48.0n ")
    assert wave.endswith(" 100.0n)")


def pulse_at(wave, time_ns):
    low, high, delay, rise, fall, width, period = (float(word.rstrip("n")) for word in wave[6:-1].split())
    phase = (time_ns - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high - (high - low) * (phase - rise - width) / fall
    return low


@pytest.mark.parametrize("strobe_ns", [313.9, 5360.2])
def test_supply_phases_against_the_strobe(strobe_ns):
    delays = noise.phases(strobe_ns)
    level = {name: [pulse_at(noise.square(1.2, delay), strobe_ns + step) for step in (-0.5, 0.0, 0.5)]
             for name, delay in delays.items()}
    assert level["rising"][1] == pytest.approx(1.2, abs=1e-9)
    assert level["rising"][0] < level["rising"][1] < level["rising"][2]
    assert level["falling"][1] == pytest.approx(1.2, abs=1e-9)
    assert level["falling"][0] > level["falling"][1] > level["falling"][2]
    assert level["late"] == pytest.approx([1.175] * 3)
    assert pulse_at(noise.square(1.2, delays["late"]), strobe_ns + 25.0) == pytest.approx(1.2, abs=1e-9)


def test_tones_are_differential_through_100_ohm():
    lines = common.input_sources((500e3, 1e6)).splitlines()
    assert "vtone0p tone0_p cm sin(0 0.05 500000)" in lines
    assert "vtone1n tone1_n tone0_n sin(0 -0.05 1e+06)" in lines
    assert "rinp tone1_p inp 100" in lines and "rinn tone1_n inn 100" in lines
    assert common.input_sources(()).splitlines()[1:] == ["rinp cm inp 100", "rinn cm inn 100"]


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.environment()


# NEAREST CODE SEARCH

def lowpass_of(cutoff_hz):
    freq = np.logspace(4, 7, 301)
    gain = -10 * np.log10(1 + (freq / cutoff_hz) ** 8)
    return freq, gain


@pytest.mark.parametrize("target_hz", [0.6e6, 0.97e6, 1.0e6, 1.31e6, 2.5e6])
def test_search_finds_the_nearest_code(monkeypatch, target_hz):
    cutoff_of = {code: 2.0e6 / (1 + code / 16) for code in common.CODES}
    swept = []

    def fake_sweep(folder, codes, vdd, name="codes"):
        swept.extend(codes)
        return {code: lowpass_of(cutoff_of[code]) for code in codes}

    monkeypatch.setattr(common, "sweep_codes", fake_sweep)
    code, responses = common.search_nearest_code(None, 1.2, target_hz)
    measured = {c: measure.cutoff_below_peak(*lowpass_of(f)) for c, f in cutoff_of.items()}
    assert code == measure.nearest_code(measured, target_hz)
    assert len(swept) <= 4 and set(swept) == set(responses)


@pytest.mark.parametrize("target_hz", [0.7e6, 1.0e6, 1.2e6])
def test_search_walks_past_a_wrong_prediction(monkeypatch, target_hz):
    cutoff_of = {code: 1.5e6 - 0.025e6 * code for code in common.CODES}

    def fake_sweep(folder, codes, vdd, name="codes"):
        return {code: lowpass_of(cutoff_of[code]) for code in codes}

    monkeypatch.setattr(common, "sweep_codes", fake_sweep)
    code, _ = common.search_nearest_code(None, 1.2, target_hz)
    measured = {c: measure.cutoff_below_peak(*lowpass_of(f)) for c, f in cutoff_of.items()}
    assert code == measure.nearest_code(measured, target_hz)


# TONE RATIO BRACKET

def ratio_of(cutoff_hz, tone_hz=1e6, reference_hz=0.5e6):
    freq, gain = lowpass_of(cutoff_hz)
    return measure.gain_at(freq, gain, tone_hz) - measure.gain_at(freq, gain, reference_hz)


@pytest.mark.parametrize("start", [0, 8, 16, 31])
@pytest.mark.parametrize("inside", [3.4, 8.6, 16.5, 30.9])
def test_bracket_holds_the_ratio_from_any_start(start, inside):
    cutoff_of = {code: 2.0e6 / (1 + code / 16) for code in common.CODES}
    wanted = ratio_of(2.0e6 / (1 + inside / 16))
    low, high = common.tone_bracket(wanted, lambda code: ratio_of(cutoff_of[code]), start)
    assert high == low + 1 and ratio_of(cutoff_of[high]) <= wanted <= ratio_of(cutoff_of[low])
    assert low == int(inside)


def test_bracket_refuses_a_ratio_off_the_codes():
    cutoff_of = {code: 1.0e6 / (1 + code / 16) for code in common.CODES}
    with pytest.raises(measure.MeasureError, match="below code 31"):
        common.tone_bracket(ratio_of(0.3e6), lambda code: ratio_of(cutoff_of[code]), 16)
    with pytest.raises(measure.MeasureError, match="above every code"):
        common.tone_bracket(ratio_of(1.2e6) + 1, lambda code: ratio_of(cutoff_of[code]), 16)


def test_tuned_figures_agree_with_the_whole_family(monkeypatch):
    cutoff_of = {code: 1.6e6 / (1 + code / 16) for code in common.CODES}
    responses = {code: lowpass_of(f) for code, f in cutoff_of.items()}
    swept = []

    def fake_sweep(folder, codes, vdd, name="codes"):
        swept.extend(codes)
        return {code: responses[code] for code in codes}

    monkeypatch.setattr(common, "sweep_codes", fake_sweep)
    time = np.arange(0, 8.001e-6, 1e-9)
    inside = 20.3
    freq, gain = lowpass_of(1.6e6 / (1 + inside / 16))
    level = {hz: 10 ** (measure.gain_at(freq, gain, hz) / 20) for hz in (0.5e6, 1e6)}
    output = sum(amplitude * np.sin(2 * np.pi * hz * time) for hz, amplitude in level.items())
    # The filter's exact code is 9.6, so the loop rounds right with its crossing at 10.1;
    # the held ramps of the last trials, 10 and 9, place it at 10.3.
    held = [0.35 * (17.7 + 10.3) / (17.7 + code) for code in (10, 9)]
    calibration = common.Calibration(code=9, done=True, idd_off_ma=1.0, first_strobe_s=0.0,
                                     held_v=(0.1, 0.2, 0.3, *held), reference_v=(0.35,) * 5,
                                     output=(time, output), window_s=(2e-6, 8e-6))
    figures = common.tuned_figures(None, 1.2, calibration, 1e6, 0.5e6)

    measured = common.cutoffs(responses)
    family = {code: (ratio_of(cutoff_of[code]), measured[code]) for code in common.CODES}
    ratio = measure.tone_ratio_db(time, output, 1e6, 0.5e6, 2e-6, 8e-6)
    whole, tone_code = measure.cutoff_from_ratio(ratio, family)
    assert figures["f3db_mhz"] == pytest.approx(whole / 1e6, rel=1e-9)
    assert figures["tone_code"] == pytest.approx(tone_code, abs=1e-9)
    assert figures["ideal_code"] == measure.nearest_code(measured)
    assert measure.exact_code(measured) == pytest.approx(9.6, abs=0.02)
    assert figures["loop_shift_lsb"] == pytest.approx(10.3 - measure.exact_code(measured) - 0.5, abs=1e-9)
    assert figures["loop_error_lsb"] == pytest.approx(abs(figures["loop_shift_lsb"]), abs=1e-12)
    assert len(set(swept)) < 20
