import re
from collections import defaultdict

import numpy as np
import pytest

from lpf import ladder, measure, spice

SOURCES = {"in": -1, "v1": 0, "i2": 1, "v3": 2, "out": 3}
SEGMENT = re.compile(r"^x(\w+?)_\d+ (\S+) (\S+) vss rppd w=1u l=([\d.]+)u b=0 m=1$", re.MULTILINE)


def netlist_chains():
    """Each resistor of spice/ladder.spice as its two end nets and its segments' lengths."""
    text = (spice.ROOT / "spice" / "ladder.spice").read_text()
    nodes, lengths = defaultdict(list), defaultdict(list)
    for name, first, second, length in SEGMENT.findall(text):
        nodes[name] += [first, second]
        lengths[name].append(float(length))
    chains = {}
    for name in nodes:
        ends = [node for node in nodes[name] if nodes[name].count(node) == 1]
        chains[name] = (ends, tuple(lengths[name]))
    return chains


def netlist_resistors():
    """Ladder resistors as {(k, j): {(crossed, segment lengths)}}."""
    found = {}
    for name, (ends, lengths) in netlist_chains().items():
        if name == "rref":
            continue
        target = next(end for end in ends if end.startswith("g"))
        source = next(end for end in ends if not end.startswith("g"))
        key = (int(target[1]) - 1, SOURCES[source[:-1]])
        found.setdefault(key, set()).add((target[-1] != source[-1], lengths))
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


# SEGMENTS

def test_segment_follows_the_kit_model():
    # ngspice with the kit's res_typ: one w = 1 um segment, 12 um and 100 um, at 25 C and -40 C.
    assert ladder.segment_ohms(12.0) == pytest.approx(3152.09, rel=1e-5)
    assert ladder.segment_ohms(100.0) == pytest.approx(25753.14, rel=1e-5)
    assert ladder.segment_ohms(12.0, temp_c=-40) == pytest.approx(3127.88, rel=1e-5)


def test_chain_is_unit_segments_and_one_shorter():
    for ohms in list(ladder.coupling_ohms().values()) + [ladder.RREF_OHM]:
        lengths = ladder.chain_um(ohms)
        assert set(lengths[:-1]) == {ladder.SEGMENT_UM}
        assert ladder.SHORTEST_UM <= lengths[-1] < ladder.SEGMENT_UM
        assert ladder.rppd_ohms(lengths) == pytest.approx(ohms, abs=1.0)


def test_rref_is_the_window_over_c_nom():
    assert ladder.RREF_OHM == pytest.approx(61.73e3, abs=5)


def test_ratios_hold_over_temperature_and_sheet():
    """Heads make the same share of every chain, so their own temperature coefficient leaves the ratios."""
    targets = {key: ladder.chain_um(ohms) for key, ohms in ladder.coupling_ohms().items()}
    reference = ladder.chain_um(ladder.RREF_OHM)
    nominal = {key: ladder.rppd_ohms(lengths) / ladder.rppd_ohms(reference) for key, lengths in targets.items()}
    for temp_c in (-40, 85):
        for sheet in (234.0, 286.0):
            for key, lengths in targets.items():
                ratio = (ladder.rppd_ohms(lengths, temp_c=temp_c, sheet=sheet)
                         / ladder.rppd_ohms(reference, temp_c=temp_c, sheet=sheet))
                assert ratio / nominal[key] == pytest.approx(1, abs=1e-3)


def test_remainder_too_short_is_refused():
    unit = ladder.segment_ohms(ladder.SEGMENT_UM)
    with pytest.raises(ValueError):
        ladder.chain_um(10 * unit + 10.0)


# NETLISTS

def test_ladder_netlist_is_the_generated_one():
    assert (spice.ROOT / "spice" / "ladder.spice").read_text() == ladder.netlist()


def test_ladder_netlist_follows_the_design():
    found = netlist_resistors()
    a, _ = ladder.state_matrices()
    design = ladder.coupling_ohms()
    assert set(found) == set(design)
    for (k, j), pairs in found.items():
        assert len(pairs) == 1, f"INT{k + 1} from {j}: p and n sides differ"
        crossed, lengths = pairs.pop()
        assert crossed == (j >= 0 and a[k, j] < 0), f"INT{k + 1} from {j}: wrong sign"
        assert ladder.rppd_ohms(lengths) == pytest.approx(design[(k, j)], rel=1e-4)
    ends, lengths = netlist_chains()["rref"]
    assert sorted(ends) == ["rref", "vss"]
    assert ladder.rppd_ohms(lengths) == pytest.approx(ladder.RREF_OHM, rel=1e-4)


def test_filter_instantiates_the_ladder_once():
    text = (spice.ROOT / "spice" / "filter.spice").read_text()
    assert not re.search(r"^x\S+ .* rppd ", text, re.MULTILINE)
    instances = re.findall(r"^xladder (.*) ladder$", text, re.MULTILINE)
    assert instances == [" ".join(ladder.PORTS)]


def test_ratio_bench_targets_follow_the_design():
    text = (spice.ROOT / "benches" / "ladder.sp").read_text()
    targets = {name: float(value) for name, value in re.findall(r"^let target_(\w+) = ([\d.]+)$", text, re.MULTILINE)}
    design = {f"{name}{side}": ladder.coupling_ohms()[key]
              for name, key, _, _ in ladder.ladder_resistors() for side in "pn"}
    design["rref"] = ladder.RREF_OHM
    assert targets == pytest.approx(design, abs=0.01)
