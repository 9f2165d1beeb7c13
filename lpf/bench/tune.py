"""Calibration of the whole circuit, then the cutoff of every code on the filter."""

from lpf import measure, spice
from lpf.bench import common


def run():
    _, _, folder, vdd = spice.environment()
    calibration = common.calibrate(folder, vdd)
    if not calibration.done:
        raise spice.SimulationError("done never rose: the search did not finish")

    cutoff = common.cutoffs(common.sweep_codes(folder, common.CODES, vdd))
    ideal = measure.nearest_code(cutoff)
    common.report(
        code=calibration.code,
        ideal_code=ideal,
        code_error_lsb=abs(calibration.code - ideal),
        f3db_mhz=cutoff[calibration.code] / 1e6,
        idd_off_ma=calibration.idd_off_ma,
    )


if __name__ == "__main__":
    common.main(run)
