"""Calibration of the whole circuit with two tones at its input, then the cutoff of every code on the filter."""

from lpf import spice
from lpf.bench import common

TONES_HZ = (500e3, 1e6)
WINDOW_US = 2.0                           # one period of the lower tone


def run():
    _, _, folder, vdd = spice.environment()
    calibration = common.calibrate(folder, vdd, tones_hz=TONES_HZ, window_us=WINDOW_US)
    if not calibration.done:
        raise spice.SimulationError("done never rose: the search did not finish")

    figures = common.tuned_figures(folder, vdd, calibration, TONES_HZ[1], TONES_HZ[0])
    common.report(**figures, idd_off_ma=calibration.idd_off_ma)


if __name__ == "__main__":
    common.main(run)
