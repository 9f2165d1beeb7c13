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
    assert plan.tests == len(plan.calibrations) + len(plan.interruptions) + len(plan.recalibrations)


def test_unreadable_cases_fail(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text("[thresholds]\nrelative_step = 1e-4\n")
    with pytest.raises(spice.SimulationError, match="can't be read"):
        logic.load_plan(path)
