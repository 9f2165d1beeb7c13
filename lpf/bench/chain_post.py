"""Rejection of the 2.5 MHz tone against the 250 kHz tone, from the chain run's output."""

import os
from pathlib import Path

from lpf import measure, spice
from lpf.bench import common

SETTLE_S = 22e-6


def run():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_DIR is not set: run this from signoff") from None
    time, (signal,) = spice.read_table(folder / "chain.txt", 1)
    keep = time >= SETTLE_S
    common.report(rejection_db=measure.rejection_db(time[keep], signal[keep]))


if __name__ == "__main__":
    common.main(run)
