"""The tuning loop alone, calibrated from a stiff and from a 1 kOhm reference source."""

from lpf import spice
from lpf.bench import common

STIFF_OHMS = 10.0


def run():
    _, _, folder, vdd = spice.environment()
    runs = {}
    for label, ohms in (("1k", common.REFERENCE_OHMS), ("10ohm", STIFF_OHMS)):
        runs[label] = common.calibrate(folder, vdd, name=f"loop_{label}", reference_ohms=ohms, loop_only=True)
        if not runs[label].done:
            raise spice.SimulationError(f"done never rose with a {ohms:g} ohm reference source")

    common.report(
        code_1k=runs["1k"].code,
        code_10ohm=runs["10ohm"].code,
        code_shift_lsb=abs(runs["1k"].code - runs["10ohm"].code),
        crossing_1k=common.replica_crossing(runs["1k"]),
        crossing_10ohm=common.replica_crossing(runs["10ohm"]),
        crossing_shift_lsb=common.replica_crossing(runs["10ohm"]) - common.replica_crossing(runs["1k"]),
    )


if __name__ == "__main__":
    common.main(run)
