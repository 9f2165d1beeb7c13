"""Whole circuit from a short supply ramp: start-up, calibration, then three tones of equal amplitude."""

from lpf import measure, spice
from lpf.bench import common

PASS_HZ, CUTOFF_HZ, STOP_HZ = 250e3, 1e6, 2.5e6
POWER_UP_US = 1.0
WINDOW_US = 4.0                           # one period of the passband tone


def run():
    _, _, folder, vdd = spice.environment()
    calibration = common.calibrate(folder, vdd, name="chain", power_up_us=POWER_UP_US,
                                   tones_hz=(PASS_HZ, CUTOFF_HZ, STOP_HZ), window_us=WINDOW_US)

    figures = common.tuned_figures(folder, vdd, calibration, CUTOFF_HZ, PASS_HZ)
    time, output = calibration.output
    common.report(
        done=int(calibration.done),
        **figures,
        tone_code_error_lsb=abs(figures["tone_code"] - calibration.code),
        rejection_db=measure.tone_ratio_db(time, output, PASS_HZ, STOP_HZ, *calibration.window_s),
    )

if __name__ == "__main__":
    common.main(run)
