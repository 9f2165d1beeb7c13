"""The tuning logic through the stock OpenROAD flow, timed at its slow and fast library corners."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from lpf import spice
from lpf.bench import common

CONFIG = spice.ROOT / "flow" / "config.mk"
SDC = spice.ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
PLACES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR") + tuple(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)


def folders():
    try:
        return Path(os.environ["FLOW_HOME"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise spice.SimulationError(f"{missing} is not set: run this bench from signoff") from None


def make(flow_home, work, log, *targets):
    command = ["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise spice.SimulationError(f"make {' '.join(targets) or 'all'} failed (exit {result.returncode}), "
                                    f"log in {log}:\n{tail}")
    return result.stdout


def printed_variables(text, names):
    """Values of the flow's variables as its print- targets give them."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise spice.SimulationError(f"the flow printed no value for {', '.join(missing)}")
    return values


# PARSING

def worst_slacks(text):
    """Setup and hold worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise spice.SimulationError(f"worst slack {kind} printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise spice.SimulationError(f"worst slack {kind} printed {value!r}") from None

        # A design with no constrained path reports an infinite slack.
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e6:
            raise spice.SimulationError(f"worst slack {kind} is {value}: no path was timed")
    for kind in ("max", "min"):
        if kind not in found:
            raise spice.SimulationError(f"worst slack {kind} was not printed")
    return found["max"], found["min"]


def drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            count += 1
        elif line and not (count and (line.startswith("srcs:") or line.startswith("bbox ="))):
            raise spice.SimulationError(f"unexpected line in the DRC report: {line!r}")
    return count


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise spice.SimulationError(f"the route log has no {what}")
    return int(found[-1])


def route_violations(report, log):
    """DRC violations of the final route and antenna nets of its last check.

    The report is empty on a clean route, so its count must match the router's
    own count after its last iteration.
    """
    drc = drc_count(report)
    router = last_count(ROUTER_COUNT, log, "count of violations from the detailed router")
    if drc != router:
        raise spice.SimulationError(f"the DRC report lists {drc} violations and the router counted {router}")
    return drc + last_count(ANTENNA_NETS, log, "antenna check")


def existing(path):
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    return path


# TIMING

def time_corner(folder, corner, liberty, results):
    """Worst setup and hold slack of the routed design with one corner's Liberty and the RCX parasitics."""
    script = folder / f"timing_{corner}.tcl"
    script.write_text("\n".join([
        *(f"read_liberty {path}" for path in liberty.split()),
        f"read_db {existing(results / '6_final.odb')}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {existing(results / '6_final.spef')}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ]))
    log = folder / f"timing_{corner}.log"
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", script.name],
                            cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"timing at {corner} failed (exit {result.returncode}), log in {log}")
    return worst_slacks(result.stdout)


def body():
    flow_home, folder = folders()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make(flow_home, work, folder / "flow.log")
    places = printed_variables(make(flow_home, work, folder / "variables.log", *(f"print-{name}" for name in PLACES)),
                               PLACES)
    results, reports, logs = (Path(places[name]) for name in PLACES[:3])

    figures = {}
    for corner in CORNERS:
        setup, hold = time_corner(folder, corner, places[f"{corner.upper()}_LIB_FILES"], results)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["route_violations"] = route_violations(existing(reports / "5_route_drc.rpt").read_text(),
                                                   existing(logs / "5_2_route.log").read_text())
    common.report(**figures)


if __name__ == "__main__":
    common.main(body)
