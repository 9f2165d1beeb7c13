import pytest

from lpf import spice
from lpf.bench import common, noise


def test_code_sets_bits_lsb_first():
    lines = common.code_alters(5, 1.2).splitlines()
    assert lines == ["alter vb0 dc = 1.2", "alter vb1 dc = 0", "alter vb2 dc = 1.2",
                     "alter vb3 dc = 0", "alter vb4 dc = 0"]


def test_supply_square_is_50_mvpp_at_10_mhz():
    wave = noise.square(1.2, 13.0)
    assert wave.startswith("pulse(1.1750 1.2250 13.000n 2.0n 2.0n 48.0n ")
    assert wave.endswith(" 100.0n)")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.environment()
