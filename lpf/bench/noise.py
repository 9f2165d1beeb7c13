"""Code shift under a 50 mVpp, 10 MHz square wave on the supply, at two phases against the strobe."""

from lpf.bench import common
from lpf import spice

PERIOD_NS = 100.0
EDGE_NS = 2.0


def square(vdd, delay_ns):
    high = PERIOD_NS / 2 - EDGE_NS
    return f"pulse({vdd - 0.025:.4f} {vdd + 0.025:.4f} {delay_ns:.3f}n {EDGE_NS}n {EDGE_NS}n {high}n {PERIOD_NS}n)"


def run():
    _, _, folder, vdd = spice.environment()
    quiet = common.calibrate(folder, vdd, name="quiet")

    # The window is five periods of the square wave, so every strobe meets the
    # same phase: one run puts a rising supply edge on the strobe, the next
    # lands 25 ns later.
    on_edge = (quiet.first_strobe_s * 1e9 - EDGE_NS / 2) % PERIOD_NS
    shifts = []
    for name, delay in (("on_edge", on_edge), ("late", (on_edge + 25.0) % PERIOD_NS)):
        noisy = common.calibrate(folder, vdd, name=name, supply_wave=square(vdd, delay))
        if not noisy.done:
            raise spice.SimulationError(f"done never rose in the {name} run")
        shifts.append(abs(noisy.code - quiet.code))
    common.report(quiet_code=quiet.code, code_shift_lsb=max(shifts))


if __name__ == "__main__":
    common.main(run)
