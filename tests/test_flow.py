import re
from pathlib import Path

import pytest

from lpf.bench import flow
from lpf.spice import ROOT, SimulationError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# TIMING

def test_worst_slacks_of_a_timing_log():
    assert flow.worst_slacks(case("timing.log")) == (40.7686, -0.0312)


@pytest.mark.parametrize("text", [
    "worst slack max 40.7686\n",
    "worst slack max 40.7686\nworst slack min nan\n",
    "worst slack max INF\nworst slack min 0.2\n",
    "worst slack max 1e+30\nworst slack min 0.2\n",
    "worst slack max 40.7686\nworst slack min 0.2\nworst slack min 0.3\n",
    "",
])
def test_missing_or_unbounded_slack_fails(text):
    with pytest.raises(SimulationError):
        flow.worst_slacks(text)


# ROUTE

def test_route_violations_add_drc_and_antenna_nets():
    assert flow.drc_count(case("route_drc.rpt")) == 3
    assert flow.route_violations(case("route_drc.rpt"), case("route.log")) == 4


def test_empty_report_is_a_clean_route():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.route_violations("", log) == 0


@pytest.mark.parametrize("report", [
    "Error: detailed routing stopped\n",
    "\tsrcs: net:_029_\n",
    case("route_drc.rpt").replace("violation type:", "violation:", 1),
])
def test_garbled_drc_report_fails(report):
    with pytest.raises(SimulationError, match="unexpected line"):
        flow.drc_count(report)


def test_report_against_router_count_fails():
    with pytest.raises(SimulationError, match="router counted 3"):
        flow.route_violations("", case("route.log"))


@pytest.mark.parametrize("drop", ["ANT-0002", "DRT-0199"])
def test_route_log_without_a_count_fails(drop):
    log = "".join(line for line in case("route.log").splitlines(keepends=True) if drop not in line)
    with pytest.raises(SimulationError, match="route log has no"):
        flow.route_violations(case("route_drc.rpt"), log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        flow.existing(tmp_path / "5_route_drc.rpt")


# FLOW VARIABLES

def test_printed_variables():
    text = "RESULTS_DIR: /run/results\nLOG_DIR: /run/logs\nunrelated line\n"
    assert flow.printed_variables(text, ("RESULTS_DIR", "LOG_DIR")) == {"RESULTS_DIR": "/run/results",
                                                                         "LOG_DIR": "/run/logs"}
    with pytest.raises(SimulationError, match="REPORTS_DIR"):
        flow.printed_variables(text + "REPORTS_DIR: \n", ("RESULTS_DIR", "REPORTS_DIR"))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        flow.folders()


# CONSTRAINTS

def ports(direction):
    text = (ROOT / "rtl" / "tune_sar.sv").read_text()
    return set(re.findall(rf"^\s*{direction}\s+logic\s+(?:\[\d+:\d+\]\s+)?(\w+)", text, re.MULTILINE))


def constrained(name):
    found = re.search(rf"^set {name} \[get_ports \{{([^}}]*)\}}\]$", flow.SDC.read_text(), re.MULTILINE)
    assert found, f"no 'set {name}' in {flow.SDC}"
    return {port.removesuffix("[*]") for port in found.group(1).split()}


def test_rtl_ports_read():
    assert ports("output") >= {"code", "strobe", "hold", "plate_rst", "done"}
    assert ports("input") == {"clk", "rst_n", "cmp"}


def test_every_port_has_a_delay():
    assert constrained("outputs") == ports("output")
    assert constrained("inputs") == ports("input") - {"clk"}
