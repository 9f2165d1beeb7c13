import dataclasses
import math

import numpy as np
import pytest

from lpf import ladder, measure, model, spice
from lpf.bench import model as model_bench
from test_ladder import netlist_resistors

# 0.5 dB Chebyshev, n = 4, from the normalised tables of filter handbooks: the
# -3 dB point lies at 1.0931 times the ripple edge, and at 2.732 times the edge
# (2.5 MHz) the loss is 42.6 dB below the passband top, 42.1 dB below DC.
CHEBYSHEV_3DB_OVER_EDGE = 1.0931
CHEBYSHEV_RIPPLE_DB = 0.5
CHEBYSHEV_ATTENUATION_DB = 42.1
FREQ = np.logspace(4, np.log10(3e6), 2001)


def ideal_figures():
    return model.ideal_integrators()


# LADDER

def test_ideal_ladder_is_the_textbook_chebyshev():
    gain = model.response_db(ideal_figures(), FREQ)
    edge_hz = ladder.OMEGA_P / (2 * np.pi)
    assert gain[0] == pytest.approx(0.0, abs=0.01)
    assert measure.cutoff_below_peak(FREQ, gain) / edge_hz == pytest.approx(CHEBYSHEV_3DB_OVER_EDGE, rel=2e-3)
    assert measure.ripple_pp_db(FREQ, gain, edge_hz) == pytest.approx(CHEBYSHEV_RIPPLE_DB, abs=0.02)
    assert measure.attenuation_db(FREQ, gain) == pytest.approx(CHEBYSHEV_ATTENUATION_DB, abs=0.1)


def test_slower_integrators_lower_the_cutoff_in_proportion():
    slow = model.ideal_integrators(rc_ratio=1.25)
    assert model.cutoff_hz(slow, FREQ) == pytest.approx(0.8 * model.cutoff_hz(ideal_figures(), FREQ), rel=2e-3)


def test_excess_phase_peaks_the_response():
    """A negative Q (phase lag) sharpens the high-Q pair; a positive one (loss) flattens it."""
    def peak(q):
        figures = [dataclasses.replace(f, q=q, ota_gain=1e4) for f in ideal_figures()]
        return model.response_db(figures, FREQ).max()

    assert peak(-50) > peak(1e9) + 0.5
    assert peak(50) < peak(1e9) - 0.05


def test_admittance_meets_the_measured_q():
    integrator = model.Integrator(unity_hz=600e3, q=-150.0, ota_gain=900.0)
    admittance = model.integrator_admittance(2j * np.pi * model.Q_AT_HZ, integrator, 2.0)
    assert admittance.imag == pytest.approx(model.Q_AT_HZ / 600e3)
    assert admittance.imag / admittance.real == pytest.approx(-150.0)


def test_coupling_signs_and_ratios_follow_the_netlist():
    ratios = model.coupling_ratios()
    found = netlist_resistors()
    reference = {k: found[(k, drive)] for k, drive in enumerate(model.DRIVE)}
    for (k, j), resistors in found.items():
        (crossed, length), = resistors
        (_, drive_length), = reference[k]
        expected = ladder.rppd_ohms(drive_length) / ladder.rppd_ohms(length)
        assert ratios[k, j] == pytest.approx(-expected if crossed else expected, rel=5e-3)


# CALIBRATION

@pytest.mark.parametrize("rc_ratio, code", [(1.2, 10), (0.75, 26), (2.5, 0), (0.5, 31)])
def test_known_codes(rc_ratio, code):
    replica = model.ideal_replica(rc_ratio)
    assert model.calibrated_code(replica) == code
    assert abs(measure.nearest_code(model.ideal_cutoffs(rc_ratio)) - code) <= 1


def test_offset_moves_the_code_at_a_threshold():
    ratio = model.threshold_ratios()[10]
    assert model.calibrated_code(model.ideal_replica(ratio * 0.999)) == 10
    assert model.calibrated_code(model.ideal_replica(ratio * 0.999), offset_v=+2e-3) == 9
    assert model.calibrated_code(model.ideal_replica(ratio * 1.001), offset_v=-2e-3) == 10
    assert model.calibrated_code(model.ideal_replica(ratio * 1.001)) == 9


def test_search_tries_the_bits_from_the_top():
    trials = []
    model.search(lambda code: trials.append(code) or code <= 21)
    assert trials == [16, 24, 20, 22, 21]


# GARBLED FIGURES

def record():
    blocks = model.Blocks(integrators=tuple((figure,) * 32 for figure in ideal_figures()),
                          replica=model.ideal_replica(1.0), offset_v=0.0)
    return model.to_record(blocks)


def test_record_round_trip():
    blocks = model.from_record(record())
    assert model.calibrated_code(blocks.replica) == 15


@pytest.mark.parametrize("garble, message", [
    (lambda r: r.pop("offset_v"), "incomplete"),
    (lambda r: r["integrators"][2].pop(), "every code"),
    (lambda r: r["integrators"][0][5].update(unity_hz="nan"), "not finite"),
    (lambda r: r["integrators"][1][3].update(q=0.2), "no integrator"),
    (lambda r: r["integrators"][1][3].pop("ota_gain"), "incomplete"),
    (lambda r: r["ramp_s"].__setitem__(7, -5e-7), "outside"),
    (lambda r: r["ramp_s"].__setitem__(4, "garbled"), "not a number"),
    (lambda r: r.update(offset_v=0.3), "outside"),
])
def test_garbled_record_fails(garble, message):
    bad = record()
    garble(bad)
    with pytest.raises(model.ModelError, match=message):
        model.from_record(bad)


# BENCH PIECES

def test_slot_figures_from_a_known_integrator():
    freq = np.array([10.0, 1e3, 1e6])
    truth = model.Integrator(unity_hz=550e3, q=-200.0, ota_gain=1000.0)
    response = 1 / model.integrator_admittance(2j * np.pi * freq, truth, 1.9)
    found = model_bench.slot_integrator(freq, response, 1.9, "test")
    assert found.unity_hz == pytest.approx(550e3, rel=1e-6)
    assert found.q == pytest.approx(-200.0, rel=1e-6)
    assert found.ota_gain == pytest.approx(1000.0, rel=1e-3)


def test_inverted_slot_fails():
    freq = np.array([10.0, 1e6])
    response = -1 / (2j * np.pi * freq / (2 * np.pi * 550e3))
    with pytest.raises(spice.SimulationError, match="inverted"):
        model_bench.slot_integrator(freq, response, 1.9, "test")


@pytest.mark.parametrize("slot, drive, output", [(0, "s1_dp", "s1_op"), (2, "s3_dp", "s3_op")])
def test_slot_fixture_opens_the_loss_loop(slot, drive, output):
    lines = model_bench.slot_fixture(slot)
    copies = {line.split()[0]: dict(zip(model_bench.LADDER_PORTS + ("vss", "cell"), line.split()[1:]))
              for line in lines if line.startswith("xladder")}
    k = slot + 1
    into, out = copies[f"xladder{k}_in"], copies[f"xladder{k}_out"]
    assert into[f"g{k}p"] == f"s{k}_gp" and into[f"g{k}n"] == f"s{k}_gn"
    assert into[f"{model_bench.DRIVES[slot]}p"] == drive
    assert into[f"{model_bench.OUTPUTS[slot]}p"] == "common"
    assert out[f"{model_bench.OUTPUTS[slot]}p"] == output and out[f"g{k}p"] == "common"
    assert sum(node.startswith(f"s{k}_") for node in into.values()) == 5
    assert sum(node.startswith(f"s{k}_") for node in out.values()) == 3
    assert into["cell"] == out["cell"] == "ladder" and into["vss"] == "0"


@pytest.mark.parametrize("at", [0, -1])
def test_max_error_finds_the_worst_point_at_either_end(at):
    freq = np.logspace(4, 6, 5)
    transistor = np.zeros(5)
    modelled = np.full(5, 0.1)
    modelled[at] = -0.4
    assert model_bench.max_error_db(freq, transistor, modelled) == pytest.approx(0.4)


def test_max_error_refuses_a_short_curve():
    with pytest.raises(measure.MeasureError):
        model_bench.max_error_db(np.logspace(4, 6, 5), np.zeros(5), np.zeros(4))


def test_complex_table_needs_three_columns_a_vector(tmp_path):
    path = tmp_path / "slots.txt"
    path.write_text("10 1 2 10 3 4\n1e6 5 6 1e6 7 8\n")
    freq, (first, second) = model_bench.read_complex(path, 2)
    assert second[1] == 7 + 8j
    with pytest.raises(spice.SimulationError):
        model_bench.read_complex(path, 3)
    with pytest.raises(spice.SimulationError):
        model_bench.read_complex(tmp_path / "missing.txt", 2)


def test_nan_figure_is_no_integrator():
    with pytest.raises(model.ModelError):
        model.Integrator(unity_hz=math.nan, q=10, ota_gain=100)
