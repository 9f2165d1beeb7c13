import pytest

from lpf import spice


def test_measured_value_is_read():
    assert spice.measured("x\nf3db = 1.002e+06\n", "f3db") == pytest.approx(1.002e6)


def test_missing_measure_fails():
    with pytest.raises(spice.SimulationError, match="not printed"):
        spice.measured("f3db = 1e6\n", "gain")


def test_failed_measure_fails():
    with pytest.raises(spice.SimulationError, match="printed"):
        spice.measured("gain = failed\n", "gain")


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read_table(tmp_path / "none.txt", 1)


def test_table_with_wrong_columns_fails(tmp_path):
    table = tmp_path / "ac.txt"
    table.write_text("1 2 1 3\n2 3 2 4\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(table, 1)


def test_deck_with_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken\nr1 a 0 1k\nx1 a b nosuchcell\n.end\n", tmp_path, "broken", minutes=1)


def test_stepping_warnings_are_not_errors():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert not spice.ERROR.search(log)


def test_failed_operating_point_is_an_error():
    assert spice.ERROR.search("Warning: True gmin stepping failed\nWarning: source stepping failed\n")


def test_short_time_reversal_is_not_an_error():
    log = "Note: x\nError: time reversal (1.063328e-06->1.063263634e-06) in Icarus Shim VPI!\nidd = 1\n"
    assert spice.failure(log) is None


def test_long_time_reversal_is_an_error():
    log = "Error: time reversal (1.065e-06->1.063e-06) in Icarus Shim VPI!\n"
    assert "time reversal" in spice.failure(log)


def test_reversal_does_not_hide_another_error():
    log = "Error: time reversal (1.063328e-06->1.063263634e-06) in Icarus Shim VPI!\nError: no such vector\n"
    assert spice.failure(log) == "Error"
    assert spice.failure("Error: time reversal (garbled) in Icarus Shim VPI!\n") == "Error"


def test_a_cell_defined_twice_is_an_error():
    # ngspice keeps the first definition, so a deck's own copy of a listed cell
    # would silently stand aside for the one signoff supplies, or the reverse.
    assert spice.ERROR.search("Warning: redefinition of .subckt integrator, ignored\n")


def test_printed_figures_reads_numbers_only(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 16\nf3db_mhz = 0.98865\nnote = garbled\nbench failed: nothing\n")
    assert spice.printed_figures(log) == {"code": 16.0, "f3db_mhz": 0.98865}


def test_printed_figures_needs_a_log_with_figures(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        spice.printed_figures(tmp_path / "missing.log")
    empty = tmp_path / "empty.log"
    empty.write_text("bench failed: no figures\n")
    with pytest.raises(spice.SimulationError, match="holds no figures"):
        spice.printed_figures(empty)
