import sys
from pathlib import Path

import pytest

from lpf import spice
from lpf.bench import logic

CASES = Path(__file__).parent / "cases" / "logic"


# COCOTB RESULTS

def test_failures_errors_and_skips_count_as_failures():
    assert logic.cocotb_counts(CASES / "results.xml") == (4, 3)


def test_missing_results_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        logic.cocotb_counts(tmp_path / "results.xml")


def test_cut_results_fail(tmp_path):
    text = (CASES / "results.xml").read_text()
    cut = tmp_path / "results.xml"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(spice.SimulationError, match="not XML"):
        logic.cocotb_counts(cut)


@pytest.mark.parametrize("text", ["<testsuites name='cocotb tests'></testsuites>", "<testsuite tests='3' />"])
def test_results_without_tests_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        logic.cocotb_counts(path)


# RESET TEST OUTPUT

def test_reset_count_with_its_exit():
    assert logic.reset_unknowns((CASES / "reset_tb.log").read_text(), 1) == 2
    assert logic.reset_unknowns("reset checks = 12\nunknown outputs = 0\n", 0) == 0


@pytest.mark.parametrize("text, returncode", [
    ("", 1),
    ("reset checks = 12\n", 0),
    ("reset checks = 12\nunknown outputs = none\n", 0),
    ("reset checks = 12\nunknown outputs = 0\nunknown outputs = 0\n", 0),
    ("reset checks = 0\nunknown outputs = 0\n", 0),
    ("reset checks = 12\nunknown outputs = 0\n", 1),
    ("reset checks = 12\nunknown outputs = 3\n", 0),
])
def test_garbled_reset_output_fails(text, returncode):
    with pytest.raises(spice.SimulationError):
        logic.reset_unknowns(text, returncode)


# CASES

def test_every_threshold_gives_three_cases():
    plan = logic.load_plan()
    labels = [case.label for case in plan.calibrations]
    assert {"threshold_1_below", "threshold_16_at", "threshold_31_above"} <= set(labels)
    assert sum(label.startswith("threshold_") for label in labels) == 3 * 31
    assert plan.tests == sum(len(group) for group in (plan.calibrations, plan.interruptions, plan.pulses,
                                                      plan.recalibrations, plan.edges, plan.reads))


def test_unreadable_cases_fail(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text("[thresholds]\nrelative_step = 1e-4\n")
    with pytest.raises(spice.SimulationError, match="can't be read"):
        logic.load_plan(path)


def test_edge_cases_count_from_reset_release():
    edges = {edge.label: edge for edge in logic.load_plan().edges}
    assert edges["edge_plate_rst_before_ramp_rst"].edges == (66, 82, 98, 114, 130)
    assert edges["edge_strobe_falls_at_next_step"].edges == (80, 96, 112, 128)
    assert edges["edge_done_rises"].edges == (144,)
    assert edges["edge_hold_falls"].after == {"ramp_rst": 0, "hold": 0, "strobe": 0}


def test_reset_pulse_cases():
    pulses = {pulse.label: pulse for pulse in logic.load_plan().pulses}
    pulse = pulses["reset_pulse_in_ramp_of_step_2"]
    assert (pulse.first.label, pulse.reset_edge, pulse.low_ns, pulse.second.label) == (
        "nominal", 104, 200.0, "rc_0p8_offset_plus_5mv")


BAD_CASES = {
    "cycle and edge": 'cycle = 2\nedge = 66\nbefore = { hold = 1 }\nafter = { hold = 0 }',
    "neither": 'before = { hold = 1 }\nafter = { hold = 0 }',
    "cycle past the step": 'cycle = 16\nbefore = { hold = 1 }\nafter = { hold = 0 }',
    "unknown output": 'cycle = 4\nbefore = { hld = 1 }\nafter = { hold = 0 }',
    "no levels": 'cycle = 4\nbefore = {}\nafter = { hold = 0 }',
    "missing side": 'cycle = 4\nbefore = { hold = 1 }',
    "step past the search": 'cycle = 4\nsteps = [5]\nbefore = { hold = 1 }\nafter = { hold = 0 }',
}


@pytest.mark.parametrize("entry", BAD_CASES.values(), ids=BAD_CASES.keys())
def test_garbled_edge_case_fails(tmp_path, entry):
    text = (logic.CASES.read_text()
            + f'\n[[edge]]\nlabel = "garbled"\ncase = "nominal"\n{entry}\n')
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match="can't be read"):
        logic.load_plan(path)


@pytest.mark.parametrize("entry", [
    '[[pulse]]\nlabel = "p"\nfirst = "nominal"\nreset_edge = 144\nphase_ns = 5.0\nlow_ns = 20.0\nsecond = "nominal"',
    '[[pulse]]\nlabel = "p"\nfirst = "nominal"\nreset_edge = 10\nphase_ns = 5.0\nlow_ns = 0.5\nsecond = "nominal"',
    '[[pulse]]\nlabel = "p"\nfirst = "nominal"\nreset_edge = 10\nphase_ns = 5.0\nlow_ns = 20.0\nsecond = "nowhere"',
    '[[read]]\nlabel = "r"\ncase = "nominal"\ndecision_ns = 1000.0',
    '[[read]]\nlabel = "decision_5ns_after_edge_15"\ncase = "nominal"\ndecision_ns = 3.0',
])
def test_garbled_pulse_or_read_fails(tmp_path, entry):
    path = tmp_path / "cases.toml"
    path.write_text(logic.CASES.read_text() + "\n" + entry + "\n")
    with pytest.raises(spice.SimulationError, match="can't be read"):
        logic.load_plan(path)


# SEQUENCE OF THE BENCH

@pytest.fixture(scope="module")
def bench():
    sys.path.insert(0, str(logic.BENCH_FOLDER))
    try:
        import tune_sar_bench
    finally:
        sys.path.remove(str(logic.BENCH_FOLDER))
    return tune_sar_bench


def outputs(bench, edge, trials=(16, 8, 4, 2, 1), held=(0, 0, 0, 0, 0, 0)):
    return dict(zip(logic.OUTPUTS, bench.expected_outputs(edge, list(trials), list(held))))


def test_expected_sequence_of_a_step(bench):
    step = 64 + 2 * 16
    hold = [outputs(bench, step + cycle)["hold"] for cycle in range(16)]
    assert hold == [1] * 4 + [0] * 8 + [1] * 4
    assert [outputs(bench, step + cycle)["plate_rst"] for cycle in range(4)] == [1, 1, 0, 0]
    assert [outputs(bench, step + cycle)["ramp_rst"] for cycle in range(5)] == [1, 1, 1, 0, 0]
    assert [outputs(bench, step + cycle)["strobe"] for cycle in range(11, 16)] == [0, 0, 1, 1, 1]
    assert outputs(bench, step + 16)["strobe"] == 0
    assert [outputs(bench, step + cycle)["code"] for cycle in (13, 14, 15)] == [4, 4, 0]


def test_expected_wait_and_done(bench):
    assert outputs(bench, 63) == {"code": 0, "strobe": 0, "ramp_rst": 1, "plate_rst": 1, "hold": 1, "tune_en": 1,
                                  "done": 0}
    assert outputs(bench, 144, held=(0, 16, 24, 24, 26, 27)) == {
        "code": 27, "strobe": 0, "ramp_rst": 0, "plate_rst": 0, "hold": 0, "tune_en": 0, "done": 1}


def test_late_comparator_reads_the_step_before(bench):
    early = logic.Case("early", 3.0, 0.0)
    late = logic.Case("late", 0.4, 0.0)
    assert bench.model_steps(early) == ([16, 8, 4, 2, 1], [0, 0, 0, 0, 0, 0])
    assert bench.model_steps(late) == ([16, 24, 28, 30, 31], [0, 16, 24, 28, 30, 31])
    assert bench.model_steps(late, late=True, initial=0) == ([16, 8, 12, 14, 15], [0, 0, 8, 12, 14, 15])
    assert bench.model_steps(early, late=True, initial=1)[1] == [0, 16, 16, 16, 16, 16]
