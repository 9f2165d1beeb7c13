import re

import numpy as np
import pytest

from lpf import ladder, measure, spice

SOURCES = {"in": -1, "v1": 0, "i2": 1, "v3": 2, "out": 3}
RESISTOR = re.compile(r"^xr\w+ (\w+?)([pn]) g(\d)([pn]) vss rppd w=1u l=([\d.]+)u", re.MULTILINE)


def netlist_resistors():
    text = (spice.ROOT / "spice" / "filter.spice").read_text()
    found = {}
    for source, source_side, target, target_side, length in RESISTOR.findall(text):
        key = (int(target) - 1, SOURCES[source])
        crossed = source_side != target_side
        found.setdefault(key, set()).add((crossed, float(length)))
    return found


def test_ideal_ladder_meets_its_own_figures():
    freq = np.logspace(4, 7, 3001)
    a, b = ladder.state_matrices()
    output = np.abs(ladder.response(freq, a, b)[:, 3])
    gain_db = 20 * np.log10(output / output[0])
    assert measure.attenuation_db(freq, gain_db) == pytest.approx(42.1, abs=0.1)
    assert measure.ripple_pp_db(freq, gain_db) == pytest.approx(0.5, abs=0.02)


def test_swing_scaling_equalises_peaks():
    freq = np.logspace(4, 7, 3001)
    a, b = ladder.state_matrices()
    peaks = np.abs(ladder.response(freq, a, b)).max(axis=0) * ladder.swing_scale()
    assert peaks == pytest.approx(np.full(4, peaks[3]), rel=1e-3)


def test_filter_netlist_follows_the_ladder():
    found = netlist_resistors()
    a, _ = ladder.state_matrices()
    design = ladder.coupling_ohms()
    assert set(found) == set(design)
    for (k, j), pairs in found.items():
        assert len(pairs) == 1, f"INT{k + 1} from {j}: p and n sides differ"
        crossed, length = pairs.pop()
        assert crossed == (j >= 0 and a[k, j] < 0), f"INT{k + 1} from {j}: wrong sign"
        assert ladder.rppd_ohms(length) == pytest.approx(design[(k, j)], rel=1e-3)
