"""OTA bandwidth and loop margins in every slot, from the ota deck's loop gains."""

import os
from pathlib import Path

from lpf import measure, spice
from lpf.bench import common

SLOTS = (1, 2, 3, 4)
CODES = (0, 31)


def run():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("SIGNOFF_DIR is not set: run this from signoff") from None
    names = [f"{slot}c{code}" for slot in SLOTS for code in CODES]
    freq, columns = spice.read_table(folder / "loops.txt", 6 * len(names))

    figures = {}
    for k, name in enumerate(names):
        loop, gain, common_mode = (columns[6 * k + 2 * j] + 1j * columns[6 * k + 2 * j + 1] for j in range(3))
        figures[f"ugbw_mhz_int{name}"] = measure.unity_frequency(freq, gain) / 1e6
        figures[f"pm_deg_int{name}"] = measure.phase_margin_deg(freq, loop)
        figures[f"cmfb_pm_deg_int{name}"] = measure.phase_margin_deg(freq, common_mode)

    worst = {}
    for figure in ("ugbw_mhz", "pm_deg", "cmfb_pm_deg"):
        values = {name: figures[f"{figure}_int{name}"] for name in names}
        worst[figure] = min(values.values())
        worst[f"{figure}_where"] = float(min(values, key=values.get).replace("c", "."))
    common.report(**figures, **worst)


if __name__ == "__main__":
    common.main(run)
