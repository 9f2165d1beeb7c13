import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from lpf import measure, model
from lpf.bench import common, logic

DECISION_NS = 3.0                         # latch output after the rising strobe
RESET_CLOCKS = 3
HOLD_CLOCKS = 24                          # checked after done
RECALIBRATION_PHASE_NS = 10.0
RECALIBRATION_LOW_CLOCKS = 2
TIMEOUT_US = 100
MESSAGES = 12
OUTPUTS = logic.OUTPUTS
CLEARED = (0,) * len(OUTPUTS)

# SEQUENCE
# Edges count from 0 at the first rising clock after rst_n rises, and the
# cycles of a step from 0 at its opening edge. Outputs are compared half a
# clock after each edge.
WAIT_CLOCKS = logic.WAIT_CLOCKS
STEP_CLOCKS = logic.STEP_CLOCKS
STEPS = logic.STEPS
PLATE_RELEASE = 2
RAMP_RELEASE = 3
HOLD_FALL = 4
HOLD_RISE = 12
STROBE_RISE = 13
READ = 15
DONE_EDGE = WAIT_CLOCKS + STEPS * STEP_CLOCKS
FULL_SEARCH = DONE_EDGE + HOLD_CLOCKS
WAITING = (0, 0, 1, 1, 1, 1, 0)


def model_steps(case, late=False, initial=0):
    """Trial code of each step and the code held after each, by the model's comparator.

    A late comparator decides after the read edge, so each read sees the
    decision of the step before, and the first read sees the latch's initial
    state.
    """
    replica = model.ideal_replica(case.rc_ratio)
    trials, held = [], [0]
    latch = initial
    for step in range(STEPS):
        trial = held[-1] | 1 << (STEPS - 1 - step)
        decision = int(model.ramp_above(trial, replica, case.offset_v))
        seen = latch if late else decision
        latch = decision
        trials.append(trial)
        held.append(trial if seen else held[-1])
    return trials, held


def expected_outputs(edge, trials, held):
    """Every output, in the order of OUTPUTS, after an edge."""
    if edge < WAIT_CLOCKS:
        return WAITING
    step, cycle = divmod(edge - WAIT_CLOCKS, STEP_CLOCKS)
    if step >= STEPS:
        return (held[STEPS], 0, 0, 0, 0, 0, 1)
    code = trials[step] if cycle < READ else held[step + 1]
    return (code,
            int(cycle >= STROBE_RISE),
            int(cycle < RAMP_RELEASE),
            int(cycle < PLATE_RELEASE),
            int(not HOLD_FALL <= cycle < HOLD_RISE),
            1,
            0)


def level(signal):
    value = signal.value
    return int(str(value), 2) if value.is_resolvable else str(value)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.errors = []
        self.replica = None
        self.offset_v = 0.0
        self.decision_ns = DECISION_NS

    def levels(self):
        return tuple(level(getattr(self.dut, name)) for name in OUTPUTS)

    def expect(self, where, wanted):
        for name, seen, want in zip(OUTPUTS, self.levels(), wanted):
            if seen != want:
                self.errors.append(f"{where}: {name} = {seen}, expected {want}")

    async def comparator(self):
        while True:
            await RisingEdge(self.dut.strobe)
            code = level(self.dut.code)
            if not isinstance(code, int):
                self.errors.append(f"code {code} at a rising strobe")
                continue
            decision = model.ramp_above(code, self.replica, self.offset_v)
            await Timer(self.decision_ns, unit="ns")
            self.dut.cmp.value = int(decision)

    async def power_up(self):
        # The comparator latch holds its last decision across tests and resets,
        # and starts low.
        if not self.dut.cmp.value.is_resolvable:
            self.dut.cmp.value = 0
        self.dut.rst_n.value = 0
        Clock(self.dut.clk, common.CLOCK_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.comparator())
        await Timer(1, unit="ns")
        self.expect("rst_n low", CLEARED)
        for clock in range(RESET_CLOCKS):
            await FallingEdge(self.dut.clk)
            self.expect(f"rst_n low, clock {clock}", CLEARED)

    async def search(self, case, edges=FULL_SEARCH, late=False):
        """Release rst_n and compare every output half a clock after each edge.

        Returns the levels 1 ns after the release and after each edge.
        """
        self.replica = model.ideal_replica(case.rc_ratio)
        self.offset_v = case.offset_v
        trials, held = model_steps(case, late, level(self.dut.cmp))
        self.dut.rst_n.value = 1
        await Timer(1, unit="ns")
        self.expect(f"{case.label}, rst_n rose", CLEARED)
        seen = [self.levels()]
        for edge in range(edges):
            await RisingEdge(self.dut.clk)
            await FallingEdge(self.dut.clk)
            self.expect(f"{case.label}, edge {edge}", expected_outputs(edge, trials, held))
            seen.append(self.levels())
        return seen

    async def reset(self, phase_ns, low_clocks, where):
        """rst_n falls phase_ns after the next rising clock and stays low for low_clocks falling clocks."""
        await RisingEdge(self.dut.clk)
        await Timer(phase_ns, unit="ns")
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.expect(f"{where}, rst_n fell", CLEARED)
        for clock in range(low_clocks):
            await FallingEdge(self.dut.clk)
            self.expect(f"{where}, rst_n low, clock {clock}", CLEARED)

    async def pulse(self, phase_ns, low_ns, where):
        """rst_n falls phase_ns after the next rising clock and stays low for low_ns."""
        await RisingEdge(self.dut.clk)
        await Timer(phase_ns, unit="ns")
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.expect(f"{where}, rst_n fell", CLEARED)
        await Timer(low_ns - 1, unit="ns")
        self.expect(f"{where}, rst_n about to rise", CLEARED)

    def check_code(self, case):
        code = level(self.dut.code)
        wanted = model_steps(case)[1][-1]
        nearest = measure.nearest_code(model.ideal_cutoffs(case.rc_ratio))
        if code != wanted:
            self.errors.append(f"{case.label}: code {code}, the model's search gives {wanted}")
        if not isinstance(code, int) or abs(code - nearest) > 1:
            self.errors.append(f"{case.label}: code {code}, more than 1 LSB from the nearest code {nearest}")
        if case.code is not None and code != case.code:
            self.errors.append(f"{case.label}: code {code}, its threshold sets {case.code}")

    def check_edges(self, plan, seen):
        for edge in plan.edges:
            for side, index in (("before", edge), ("after", edge + 1)):
                wanted = getattr(plan, side)
                levels = dict(zip(OUTPUTS, seen[index]))
                for name, want in wanted.items():
                    if levels[name] != want:
                        self.errors.append(f"{plan.label}, edge {edge}: {name} = {levels[name]} {side} it, "
                                           f"expected {want}")

    def verdict(self):
        shown = "\n".join(self.errors[:MESSAGES])
        more = len(self.errors) - MESSAGES
        assert not self.errors, shown + (f"\nand {more} more" if more > 0 else "")


# TESTS

def register(name, body):
    globals()[name] = cocotb.test(name=name, timeout_time=TIMEOUT_US, timeout_unit="us")(body)


PLAN = logic.load_plan()

for calibration_case in PLAN.calibrations:
    async def calibration(dut, case=calibration_case):
        bench = Bench(dut)
        await bench.power_up()
        await bench.search(case)
        bench.check_code(case)
        bench.verdict()

    register(f"calibration_{calibration_case.label}", calibration)

for interruption in PLAN.interruptions:
    async def interrupted(dut, plan=interruption):
        bench = Bench(dut)
        await bench.power_up()
        await bench.search(plan.first, plan.reset_edge)
        await bench.reset(plan.phase_ns, plan.low_clocks, f"{plan.first.label} cut after edge {plan.reset_edge}")
        await bench.search(plan.second)
        bench.check_code(plan.second)
        bench.verdict()

    register(interruption.label, interrupted)

for reset_pulse in PLAN.pulses:
    async def pulsed(dut, plan=reset_pulse):
        bench = Bench(dut)
        await bench.power_up()
        await bench.search(plan.first, plan.reset_edge)
        await bench.pulse(plan.phase_ns, plan.low_ns, f"{plan.first.label} pulsed after edge {plan.reset_edge}")
        await bench.search(plan.second)
        bench.check_code(plan.second)
        bench.verdict()

    register(reset_pulse.label, pulsed)

for recalibration_case in PLAN.recalibrations:
    async def recalibration(dut, plan=recalibration_case):
        bench = Bench(dut)
        await bench.power_up()
        await bench.search(plan.first)
        bench.check_code(plan.first)
        await bench.reset(RECALIBRATION_PHASE_NS, RECALIBRATION_LOW_CLOCKS, f"{plan.first.label} done")
        await bench.search(plan.second)
        bench.check_code(plan.second)
        bench.verdict()

    register(recalibration_case.label, recalibration)

for edge_case in PLAN.edges:
    async def sequence_edge(dut, plan=edge_case):
        bench = Bench(dut)
        await bench.power_up()
        seen = await bench.search(plan.case)
        bench.check_edges(plan, seen)
        bench.verdict()

    register(edge_case.label, sequence_edge)

for read_case in PLAN.reads:
    async def comparator_timing(dut, plan=read_case):
        bench = Bench(dut)
        bench.decision_ns = plan.decision_ns
        await bench.power_up()
        late = plan.decision_ns > (READ - STROBE_RISE) * common.CLOCK_NS
        await bench.search(plan.case, late=late)
        if not late:
            bench.check_code(plan.case)
        bench.verdict()

    register(read_case.label, comparator_timing)
