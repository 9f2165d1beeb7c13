"""The cocotb bench of tune_sar against the model, and its Icarus reset test."""

import os
import random
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

from lpf import model, spice
from lpf.bench import common

RTL = spice.ROOT / "rtl" / "tune_sar.sv"
BENCH_FOLDER = spice.ROOT / "tests" / "logic"
COCOTB_MODULE = "tune_sar_bench"
RESET_BENCH = BENCH_FOLDER / "reset_tb.sv"
CASES = spice.ROOT / "tests" / "cases" / "logic" / "tune_sar.toml"
COCOTB_SEED = 1
LOW_CLOCKS = (1, 6)                       # rst_n low in an interrupted search
OUTPUTS = ("code", "strobe", "ramp_rst", "plate_rst", "hold", "tune_en", "done")
WAIT_CLOCKS = 64
STEP_CLOCKS = 16
STEPS = 5
RESET_LINE = re.compile(r"^(reset checks|unknown outputs) = (\S+)$", re.MULTILINE)


# CASES

@dataclass(frozen=True)
class Case:
    label: str
    rc_ratio: float
    offset_v: float
    code: int = None                      # set beside a threshold, where the code is known


@dataclass(frozen=True)
class Interruption:
    """A search of first cut by rst_n falling phase_ns after edge reset_edge, then a search of second."""
    label: str
    first: Case
    reset_edge: int
    phase_ns: float
    low_clocks: int
    second: Case


@dataclass(frozen=True)
class Pulse:
    """A search of first with rst_n low for low_ns from phase_ns after edge reset_edge, then a search of second."""
    label: str
    first: Case
    reset_edge: int
    phase_ns: float
    low_ns: float
    second: Case


@dataclass(frozen=True)
class Recalibration:
    label: str
    first: Case
    second: Case


@dataclass(frozen=True)
class Edge:
    """Output levels after the edge before and after the edge itself, at a cycle of each listed step or at one edge."""
    label: str
    case: Case
    edges: tuple                          # edges counted from reset release
    before: dict
    after: dict


@dataclass(frozen=True)
class Read:
    """A search of case with the comparator deciding decision_ns after each rising strobe."""
    label: str
    case: Case
    decision_ns: float


@dataclass(frozen=True)
class Plan:
    calibrations: tuple
    interruptions: tuple
    pulses: tuple
    recalibrations: tuple
    edges: tuple
    reads: tuple

    @property
    def tests(self):
        return sum(len(group) for group in (self.calibrations, self.interruptions, self.pulses,
                                            self.recalibrations, self.edges, self.reads))


def threshold_cases(relative_step):
    cases = []
    for code, ratio in model.threshold_ratios().items():
        cases += [
            Case(f"threshold_{code}_below", ratio * (1 - relative_step), 0.0, code),
            Case(f"threshold_{code}_at", ratio, 0.0),
            Case(f"threshold_{code}_above", ratio * (1 + relative_step), 0.0, code - 1),
        ]
    return cases


def load_plan(path=CASES):
    try:
        table = tomllib.loads(Path(path).read_text())
        cases = [Case(str(entry["label"]), float(entry["rc_ratio"]), float(entry["offset_v"]))
                 for entry in table["case"]]
        cases += threshold_cases(float(table["thresholds"]["relative_step"]))
        by_label = {case.label: case for case in cases}
        if len(by_label) != len(cases):
            raise ValueError("two cases share a label")
        for case in cases:
            model.ideal_replica(case.rc_ratio)
            if not -0.05 < case.offset_v < 0.05:
                raise ValueError(f"{case.label} has an offset of {case.offset_v} V")

        interrupted = table["interrupted"]
        generator = random.Random(int(interrupted["seed"]))
        interruptions = []
        for index in range(int(interrupted["count"])):
            interruptions.append(Interruption(
                label=f"interrupted_{index}",
                first=generator.choice(cases),
                reset_edge=generator.randrange(common.CALIBRATION_CLOCKS),
                phase_ns=round(generator.uniform(1.0, 30.0) + generator.choice((0.0, common.CLOCK_NS / 2)), 3),
                low_clocks=generator.randint(*LOW_CLOCKS),
                second=generator.choice(cases),
            ))

        pulses = []
        for entry in table["pulse"]:
            pulse = Pulse(str(entry["label"]), by_label[entry["first"]], int(entry["reset_edge"]),
                          float(entry["phase_ns"]), float(entry["low_ns"]), by_label[entry["second"]])
            if not 0 <= pulse.reset_edge < common.CALIBRATION_CLOCKS:
                raise ValueError(f"{pulse.label} cuts the search after edge {pulse.reset_edge}")
            if not 0 < pulse.phase_ns < common.CLOCK_NS or pulse.low_ns < 2:
                raise ValueError(f"{pulse.label} has rst_n low {pulse.low_ns} ns from {pulse.phase_ns} ns")
            pulses.append(pulse)

        recalibrations = [Recalibration(f"recalibration_{entry['first']}_then_{entry['second']}",
                                        by_label[entry["first"]], by_label[entry["second"]])
                          for entry in table["recalibration"]]
        edges = [edge_case(entry, by_label) for entry in table["edge"]]
        reads = [Read(f"read_{entry['label']}", by_label[entry["case"]], float(entry["decision_ns"]))
                 for entry in table["read"]]
        if any(not 0 < read.decision_ns < common.CLOCK_NS * STEP_CLOCKS for read in reads):
            raise ValueError("a comparator decides outside its step")

        labels = [group.label for group in interruptions + pulses + recalibrations + edges + reads]
        if len(set(labels)) != len(labels):
            raise ValueError("two tests share a label")
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise spice.SimulationError(f"cases in {path} can't be read: {error!r}") from None
    return Plan(tuple(cases), tuple(interruptions), tuple(pulses), tuple(recalibrations), tuple(edges), tuple(reads))


def edge_case(entry, by_label):
    """An [[edge]] entry: a cycle of the listed steps (every step unless given) or one edge from reset release."""
    if ("cycle" in entry) == ("edge" in entry):
        raise ValueError(f"edge case {entry.get('label')} needs exactly one of cycle and edge")
    if "cycle" in entry:
        cycle = int(entry["cycle"])
        steps = [int(step) for step in entry.get("steps", range(STEPS))]
        if not 0 <= cycle < STEP_CLOCKS or not steps or any(not 0 <= step < STEPS for step in steps):
            raise ValueError(f"edge case {entry['label']} has cycle {cycle} of steps {steps}")
        edges = tuple(WAIT_CLOCKS + step * STEP_CLOCKS + cycle for step in steps)
    else:
        edges = (int(entry["edge"]),)
        if not 0 <= edges[0] <= common.CALIBRATION_CLOCKS:
            raise ValueError(f"edge case {entry['label']} is at edge {edges[0]}")
    levels = []
    for side in ("before", "after"):
        wanted = {str(name): int(value) for name, value in entry[side].items()}
        if not wanted or set(wanted) - set(OUTPUTS):
            raise ValueError(f"edge case {entry['label']} names {sorted(wanted)} {side} the edge")
        levels.append(wanted)
    return Edge(f"edge_{entry['label']}", by_label[entry["case"]], edges, *levels)


# RESULTS

def cocotb_counts(path):
    """Tests and failures in cocotb's XUnit results; an error or a skip counts as a failure."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise spice.SimulationError(f"{path} is not XML: {error}") from None
    if root.tag != "testsuites":
        raise spice.SimulationError(f"{path} holds <{root.tag}>, not <testsuites>")
    tests = failures = 0
    for case in root.iter("testcase"):
        tests += 1
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failures += 1
    if not tests:
        raise spice.SimulationError(f"{path} holds no test")
    return tests, failures


def reset_unknowns(text, returncode):
    """Unknown outputs counted by the reset test, which must exit non-zero exactly when there are any."""
    counts = {}
    for name, value in RESET_LINE.findall(text):
        if name in counts:
            raise spice.SimulationError(f"the reset test printed '{name}' twice")
        if not value.isdigit():
            raise spice.SimulationError(f"the reset test printed '{name} = {value}'")
        counts[name] = int(value)
    for name in ("reset checks", "unknown outputs"):
        if name not in counts:
            raise spice.SimulationError(f"the reset test printed no '{name}' (exit {returncode})")
    if not counts["reset checks"]:
        raise spice.SimulationError("the reset test checked nothing")
    unknowns = counts["unknown outputs"]
    if (returncode != 0) != (unknowns != 0):
        raise spice.SimulationError(f"the reset test exited {returncode} with {unknowns} unknown outputs")
    return unknowns


# RUNS

def signoff_folder():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("'SIGNOFF_DIR' is not set: run this bench from signoff") from None
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_cocotb(folder, plan):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise spice.SimulationError(f"cocotb can't be imported: {error}") from None

    # The runner hands its own sys.path to the simulator's Python.
    for entry in (BENCH_FOLDER, spice.ROOT):
        if str(entry) not in sys.path:
            sys.path.insert(0, str(entry))

    build = folder / "cocotb"
    results = build / "results.xml"
    try:
        runner = get_runner("icarus")
        runner.build(sources=[RTL], hdl_toplevel="tune_sar", build_dir=build, always=True,
                     log_file=build / "build.log")
    except (RuntimeError, SystemExit, ValueError) as error:
        raise spice.SimulationError(f"cocotb build failed ({error}), log in {build / 'build.log'}") from None

    # A simulator that stops early can still leave results, which then must
    # show a failure.
    crash = None
    try:
        runner.test(test_module=COCOTB_MODULE, hdl_toplevel="tune_sar", build_dir=build,
                    results_xml=str(results), seed=COCOTB_SEED, log_file=build / "test.log")
    except (RuntimeError, SystemExit) as error:
        crash = error
    tests, failures = cocotb_counts(results)
    if crash is not None and not failures:
        raise spice.SimulationError(f"cocotb run failed ({crash}), log in {build / 'test.log'}")
    if tests != plan.tests:
        raise spice.SimulationError(f"{results} holds {tests} tests, the cases make {plan.tests}")
    return tests, failures


def run_reset(folder):
    image = folder / "reset_tb.vvp"
    log = folder / "reset_tb.log"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(RESET_BENCH), str(RTL)],
                                  capture_output=True, text=True)
        if compiled.returncode:
            log.write_text(compiled.stdout + compiled.stderr)
            raise spice.SimulationError(f"iverilog failed (exit {compiled.returncode}), log in {log}")
        result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise spice.SimulationError(f"Icarus can't be run: {error}") from None
    log.write_text(result.stdout + result.stderr)
    return reset_unknowns(result.stdout, result.returncode)


def run():
    folder = signoff_folder()
    plan = load_plan()
    tests, failures = run_cocotb(folder, plan)
    unknowns = run_reset(folder)
    common.report(tests=tests, failures=failures, reset_unknown_outputs=unknowns)


if __name__ == "__main__":
    common.main(run)
