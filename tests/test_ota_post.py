import numpy as np
import pytest

from lpf import measure
from lpf.bench import ota_post

FREQ = np.logspace(3, 10, 1401)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))


def columns_for(loops):
    columns = []
    for loop in loops:
        for value in (loop, loop, 0.5 * loop):
            columns += [value.real, value.imag]
    return columns


def test_worst_slot_is_found_in_either_order():
    healthy = [two_pole(1e4, 1e4, 5e8)] * len(ota_post.NAMES)
    for where in (1, 6):
        loops = list(healthy)
        loops[where] = two_pole(1e4, 1e4, 1e8)
        found = ota_post.figures(FREQ, columns_for(loops))
        slot, code = ota_post.NAMES[where].split("c")
        assert found["pm_deg_slot"] == int(slot) and found["pm_deg_code"] == int(code)
        assert found["pm_deg"] == pytest.approx(found[f"pm_deg_int{ota_post.NAMES[where]}"])
        assert found["pm_deg"] < found["pm_deg_int1c0" if where else "pm_deg_int1c31"] - 20


def test_bandwidth_is_the_gain_crossing():
    loops = [two_pole(1e4, 1e4, 1e10)] * len(ota_post.NAMES)
    found = ota_post.figures(FREQ, columns_for(loops))
    assert found["ugbw_mhz"] == pytest.approx(100, rel=0.02)


def test_missing_columns_fail():
    with pytest.raises(measure.MeasureError, match="columns"):
        ota_post.figures(FREQ, columns_for([two_pole(1e4, 1e4, 5e8)] * 3))
