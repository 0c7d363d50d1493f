import pytest

from dorac import ring_alone
from dorac.spice import Corner, SimulationError


class Stub:
    def __init__(self, name, vdd):
        self.corner = Corner(name=name, process=name, vdd=vdd, temp=27)


def test_vreg_is_stated_for_every_signed_corner():
    for corner in ("tt", "ss", "ff"):
        assert 1.3 < ring_alone.vreg_top(corner) < 1.7


def test_vreg_refused_for_unknown_corner():
    with pytest.raises(SimulationError):
        ring_alone.vreg_top("sf")


def test_circuit_holds_fastest_band_and_stated_vreg():
    text = ring_alone.circuit(Stub("tt", 1.8), 1.5)
    assert "vreg vreg 0 1.5000" in text
    assert "xring vreg logic_low logic_low logic_low logic_start ring_out 0 ring" in text
    assert "xls ring_out" in text
