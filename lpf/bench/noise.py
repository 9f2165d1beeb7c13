"""Code shift under a 50 mVpp, 10 MHz square wave on the supply, at three phases against the strobe."""

from lpf import measure, spice
from lpf.bench import common

PERIOD_NS = 100.0
EDGE_NS = 2.0


def square(vdd, delay_ns):
    high = PERIOD_NS / 2 - EDGE_NS
    return f"pulse({vdd - 0.025:.4f} {vdd + 0.025:.4f} {delay_ns:.3f}n {EDGE_NS}n {EDGE_NS}n {high}n {PERIOD_NS}n)"


def phases(strobe_ns):
    """Delays of the square wave that put the middle of a rising edge on the strobe and 25 ns after it, and
    the middle of a falling edge on it."""
    rising = (strobe_ns - EDGE_NS / 2) % PERIOD_NS
    return {
        "rising": rising,
        "late": (rising + 25.0) % PERIOD_NS,
        "falling": (rising - PERIOD_NS / 2) % PERIOD_NS,
    }


def run():
    _, _, folder, vdd = spice.environment()
    quiet = common.calibrate(folder, vdd, name="quiet")

    # Strobes come every 1 us, ten periods of the square wave, so every strobe
    # meets the same phase of it.
    codes = []
    for name, delay in phases(quiet.first_strobe_s * 1e9).items():
        noisy = common.calibrate(folder, vdd, name=name, supply_wave=square(vdd, delay))
        if not noisy.done:
            raise spice.SimulationError(f"done never rose in the {name} run")
        codes.append(noisy.code)
    common.report(quiet_code=quiet.code, code_shift_lsb=measure.worst_shift(quiet.code, codes))


if __name__ == "__main__":
    common.main(run)
