import pytest

from dorac import loop, modes_loop
from dorac.spice import SimulationError

PRESETS = {"band": 3, "dac_code": 31, "icp_code": 2}


def test_n_values_single_and_joined():
    assert modes_loop.n_values("16") == [16]
    assert modes_loop.n_values("16.0") == [16]
    assert modes_loop.n_values("8+9") == [8, 9]


@pytest.mark.parametrize("text", [None, "", "7", "17", "12.5", "twelve", "8+8", "8,9"])
def test_n_values_refuses(text):
    with pytest.raises(SimulationError):
        modes_loop.n_values(text)


@pytest.mark.parametrize("n", range(8, 12))
def test_bypass_opens_the_coils_and_drives_the_strong_leg(n):
    levels = loop.code_levels(PRESETS, n)
    assert (levels["coil_on"], levels["strong"]) == (0, 1)


@pytest.mark.parametrize("n", range(12, 17))
def test_resonant_closes_the_coils_and_stops_the_strong_leg(n):
    levels = loop.code_levels(PRESETS, n)
    assert (levels["coil_on"], levels["strong"]) == (1, 0)


def test_divider_codes_for_odd_n():
    levels = loop.code_levels(PRESETS, 9)
    assert [levels[f"m{k}"] for k in range(3)] == [0, 0, 1]
    assert levels["odd"] == 1


def test_grid_step_follows_n():
    assert loop.grid_step(8, 200) == pytest.approx(12.5e-12)
    assert loop.grid_step(16, 200) == pytest.approx(6.25e-12)
