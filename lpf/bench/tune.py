"""Calibration of the whole circuit with two tones at its input, then the cutoff of every code on the filter."""

from lpf import measure, spice
from lpf.bench import common

TONES_HZ = (500e3, 1e6)
WINDOW_US = 2.0                           # one period of the lower tone


def run():
    _, _, folder, vdd = spice.environment()
    calibration = common.calibrate(folder, vdd, tones_hz=TONES_HZ, window_us=WINDOW_US)
    if not calibration.done:
        raise spice.SimulationError("done never rose: the search did not finish")

    responses = common.sweep_codes(folder, common.CODES, vdd)
    cutoff = common.cutoffs(responses)
    ideal = measure.nearest_code(cutoff)
    whole, tone_code = common.whole_circuit_cutoff(calibration, responses, cutoff, TONES_HZ[1], TONES_HZ[0])
    common.report(
        code=calibration.code,
        ideal_code=ideal,
        code_error_lsb=abs(calibration.code - ideal),
        f3db_mhz=whole / 1e6,
        ac_f3db_mhz=cutoff[calibration.code] / 1e6,
        tone_code=tone_code,
        idd_off_ma=calibration.idd_off_ma,
    )


if __name__ == "__main__":
    common.main(run)
