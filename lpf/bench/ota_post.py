"""OTA bandwidth and loop margins in every slot, from the ota deck's loop gains."""

import os
from pathlib import Path

from lpf import measure, spice
from lpf.bench import common

SLOTS = (1, 2, 3, 4)
CODES = (0, 31)
NAMES = [f"{slot}c{code}" for slot in SLOTS for code in CODES]


def figures(freq, columns):
    """Per-integrator figures and the worst of each.

    columns holds, for each name in NAMES, the real and imaginary parts of the
    loop gain, the OTA gain as loaded and the common-mode loop gain.
    """
    if len(columns) != 6 * len(NAMES):
        raise measure.MeasureError(f"expected {6 * len(NAMES)} columns, got {len(columns)}")
    each = {}
    for k, name in enumerate(NAMES):
        loop, gain, common_mode = (columns[6 * k + 2 * j] + 1j * columns[6 * k + 2 * j + 1] for j in range(3))
        each[f"ugbw_mhz_int{name}"] = measure.unity_frequency(freq, gain) / 1e6
        each[f"pm_deg_int{name}"] = measure.phase_margin_deg(freq, loop)
        each[f"cmfb_pm_deg_int{name}"] = measure.phase_margin_deg(freq, common_mode)

    worst = {}
    for figure in ("ugbw_mhz", "pm_deg", "cmfb_pm_deg"):
        values = {name: each[f"{figure}_int{name}"] for name in NAMES}
        where = min(values, key=values.get)
        worst[figure] = values[where]
        worst[f"{figure}_slot"] = int(where.split("c")[0])
        worst[f"{figure}_code"] = int(where.split("c")[1])
    return {**each, **worst}


def run():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_DIR is not set: run this from signoff") from None
    freq, columns = spice.read_table(folder / "loops.txt", 6 * len(NAMES))
    common.report(**figures(freq, columns))


if __name__ == "__main__":
    common.main(run)
