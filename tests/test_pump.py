import numpy as np
import pytest

from dorac import pump
from dorac.spice import SimulationError

OFFSETS_S = np.array([-50, -20, -10, 0, 10, 20, 50]) * 1e-12


def characteristic(icp_a, shift_s):
    """charge of an ideal pump whose balance sits at shift_s"""
    return icp_a * (OFFSETS_S - shift_s)


# static offset

def test_static_offset_known_answer():
    charges = characteristic(40e-6, 7e-12)
    assert pump.static_offset(OFFSETS_S, charges, 0.0) == pytest.approx(7e-12, abs=1e-15)


def test_static_offset_leakage_moves_the_balance_down():
    # 0.2 uA over a 20 ns cycle is 4 fC, which 40 uA cancels with 100 ps of DN-dominant offset
    charges = characteristic(40e-6, 0.0)
    offset = pump.static_offset(OFFSETS_S, charges, 0.2e-6)
    assert offset == pytest.approx(-100e-12, rel=1e-6)


def test_static_offset_sign_of_leakage():
    charges = characteristic(40e-6, 0.0)
    assert pump.static_offset(OFFSETS_S, charges, -0.02e-6) == pytest.approx(10e-12, rel=1e-6)


def test_static_offset_ignores_point_order():
    charges = characteristic(30e-6, -12e-12)
    order = np.array([6, 0, 3, 1, 5, 2, 4])
    forward = pump.static_offset(OFFSETS_S, charges, 0.0)
    shuffled = pump.static_offset(OFFSETS_S[order], charges[order], 0.0)
    assert forward == pytest.approx(-12e-12, abs=1e-15)
    assert shuffled == pytest.approx(forward, abs=1e-18)


def test_static_offset_follows_the_segment_it_lies_in():
    # steeper near zero, as with the PFD gain of 1.3 there
    offsets = np.array([-50, -10, 10, 50]) * 1e-12
    charges = np.array([-2.0, -0.26, 0.52, 2.0]) * 1e-15
    expected = -10e-12 + 0.26 / 0.78 * 20e-12
    assert pump.static_offset(offsets, charges, 0.0) == pytest.approx(expected, rel=1e-9)


def test_static_offset_rejects_a_falling_characteristic():
    with pytest.raises(SimulationError):
        pump.static_offset(OFFSETS_S, -characteristic(40e-6, 0.0), 0.0)


@pytest.mark.parametrize("offsets, charges, leakage", [
    (OFFSETS_S[:3], characteristic(40e-6, 0.0), 0.0),
    (OFFSETS_S, np.full(7, np.nan), 0.0),
    (OFFSETS_S, characteristic(40e-6, 0.0), float("nan")),
    (OFFSETS_S[:1], characteristic(40e-6, 0.0)[:1], 0.0),
    (np.zeros(7), characteristic(40e-6, 0.0), 0.0),
])
def test_static_offset_garbled_input_fails(offsets, charges, leakage):
    with pytest.raises((ValueError, SimulationError)):
        pump.static_offset(offsets, charges, leakage)


# bracket of the lock runs

def test_bracket_picks_the_runs_nearest_zero_in_both_orders():
    runs = [(-20e-12, -3e-15, None), (-5e-12, -0.5e-15, None), (5e-12, 0.4e-15, None), (30e-12, 4e-15, None)]
    for order in (runs, runs[::-1]):
        low, high = pump._bracket(order)
        assert low[0] == -5e-12 and high[0] == 5e-12


def test_bracket_with_one_side_only():
    low, high = pump._bracket([(0.0, -1e-15, None), (10e-12, -0.2e-15, None)])
    assert low[0] == 10e-12 and high is None


# charge characteristic from the lock runs and the leakage deck

def test_charge_characteristic_takes_the_idle_leakage_out_of_the_runs(monkeypatch):
    currents = {"cp": -1e-9, "lpf": -3e-9, "dac": 0.5e-9, "reg": -0.2e-9}
    runs = [(offset, 40e-6 * offset + 1e-15, None) for offset in OFFSETS_S]
    monkeypatch.setattr(pump, "filter_values", lambda sim: {})
    monkeypatch.setattr(pump, "leakage", lambda sim, vctrl, icp_code: currents)
    monkeypatch.setattr(pump, "_charge_runs", lambda sim, vctrl, filters, icp_code: runs)
    result = pump.charge_characteristic(None)

    # the dac's current reaches vctrl through the filter, so it is counted once
    assert result["leakage_a"] == pytest.approx(-4.2e-9)
    assert np.allclose(result["charge_c"], 40e-6 * OFFSETS_S + 1e-15 + 4e-9 * pump.T_REF_S)
    assert np.array_equal(result["offsets_s"], OFFSETS_S)

    # the run that carried the leakage balances where the characteristic plus leakage balances
    balance = pump.static_offset(result["offsets_s"], result["charge_c"], result["leakage_a"])
    assert balance == pytest.approx(-1e-15 / 40e-6 + 0.2e-9 * pump.T_REF_S / 40e-6, rel=1e-6)


def test_charge_characteristic_runs_at_the_code_and_vctrl_asked(monkeypatch):
    asked = []
    monkeypatch.setattr(pump, "filter_values", lambda sim: {})
    monkeypatch.setattr(pump, "leakage", lambda sim, vctrl, icp_code: asked.append(("leakage", vctrl, icp_code))
                        or {"cp": 0.0, "lpf": 0.0, "dac": 0.0, "reg": 0.0})
    monkeypatch.setattr(pump, "_charge_runs", lambda sim, vctrl, filters, icp_code: asked.append(
        ("runs", vctrl, icp_code)) or [(offset, 40e-6 * offset, None) for offset in OFFSETS_S])
    result = pump.charge_characteristic(None, 1.096, 7)
    assert asked == [("leakage", 1.096, 7), ("runs", 1.096, 7)]
    assert result["icp_code"] == 7 and result["vctrl_v"] == 1.096
    with pytest.raises(ValueError):
        pump.charge_characteristic(None, 1.05, 16)


# PFD inputs as the core drives them

def test_input_offsets_pair_each_ref_edge_with_the_nearest_fb_edge():
    t = np.arange(0, 100e-9, 1e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    for start in (10e-9, 30e-9, 50e-9):
        ref[(t >= start) & (t < start + 5e-9)] = 1.0
    # fb's first pulse comes early, the others late, and one fb pulse has no ref edge near it
    for start in (9.98e-9, 30.015e-9, 50.015e-9, 80e-9):
        fb[(t >= start) & (t < start + 2.5e-9)] = 1.0
    offsets = pump.input_offsets(t, ref, fb, 0.5)
    assert offsets == pytest.approx([-20e-12, 15e-12, 15e-12], abs=1.5e-12)


def test_input_offsets_without_an_edge_fail():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(SimulationError):
        pump.input_offsets(t, np.zeros_like(t), np.zeros_like(t), 0.5)


def test_fb_lines_clock_divm_at_each_rise_and_one_divm_period_later():
    rises = [5e-9, 25e-9]
    lines = pump.fb_lines(rises, 45e-9, 1.8)
    sources = {line.split()[0]: line for line in lines if line.startswith("vs_")}
    clock = np.array(sources["vs_fbclk"].split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    data = np.array(sources["vs_fbd"].split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)

    # the inverted clock falls at each rise and one divm period after it, so the flip-flop samples there
    falls = clock[1:][(np.diff(clock[:, 1]) < 0)][:, 0] - pump.EDGE_S
    expected = sorted(rise + k * pump.FB_HIGH_S for rise in rises for k in (0, 1))
    assert falls == pytest.approx(expected, abs=1e-15)

    # the data is high at each rise and low one divm period later
    level = lambda time: np.interp(time, data[:, 0], data[:, 1])
    for rise in rises:
        assert level(rise) == pytest.approx(1.8) and level(rise + pump.FB_HIGH_S) == pytest.approx(0.0)
    assert np.all(np.diff(clock[:, 0]) >= 0) and np.all(np.diff(data[:, 0]) >= 0)
    assert any("clkbuf_4" in line and line.split()[-2] == "fb" for line in lines)


# spur worst case

def test_spur_from_ripple_known_answer():
    # 100 uV at 1 GHz/V is a 100 kHz peak deviation, so each 50 MHz sideband is 1e-3 of the carrier
    assert pump.spur_from_ripple(1e9, 100e-6) == pytest.approx(20 * np.log10(1e-3), abs=1e-9)
    assert pump.spur_from_ripple(2e9, 100e-6) == pytest.approx(pump.spur_from_ripple(1e9, 100e-6) + 6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-4), (1e9, 0.0), (float("nan"), 1e-4), (1e9, float("inf"))])
def test_spur_from_ripple_garbled_input_fails(kvco, amplitude):
    with pytest.raises(ValueError):
        pump.spur_from_ripple(kvco, amplitude)


def test_nearby_ripple_takes_the_larger_neighbour_in_both_orders():
    forward = {0.80: 30e-6, 1.05: 60e-6, 1.30: 200e-6}
    backward = dict(reversed(list(forward.items())))
    for amplitudes in (forward, backward):
        assert pump.nearby_ripple(amplitudes, 1.06) == 200e-6
        assert pump.nearby_ripple(amplitudes, 0.90) == 60e-6
        assert pump.nearby_ripple(amplitudes, 0.80) == 60e-6


def test_nearby_ripple_without_a_point_in_reach_fails():
    with pytest.raises(SimulationError):
        pump.nearby_ripple({0.80: 30e-6}, 1.30)
    with pytest.raises(ValueError):
        pump.nearby_ripple({0.80: float("nan")}, 0.80)


def test_worst_spur_in_both_orders():
    assert pump.worst_spur({8: -62.0, 12: -51.7, 16: -49.6}) == (16, -49.6)
    assert pump.worst_spur({16: -49.6, 12: -51.7, 8: -62.0}) == (16, -49.6)
    assert pump.worst_spur({8: -40.0, 16: -49.6}) == (8, -40.0)


def test_worst_spur_of_nothing_fails():
    with pytest.raises(ValueError):
        pump.worst_spur({})


def test_check_rail_passes_a_filtered_rail_below_its_supply():
    waves = {"v(vdd_cp)": np.array([1.79, 1.788, 1.792])}
    pump.check_rail("run", waves, 1.8)


def test_check_rail_refuses_a_filtered_rail_above_its_supply():
    # the false solution met in mismatch samples held vdd_cp at 1.914 V on a 1.8 V rail
    waves = {"v(vdd_cp)": np.array([1.914, 1.914])}
    with pytest.raises(SimulationError, match="above its rail"):
        pump.check_rail("run", waves, 1.8)


def test_survey_reads_the_slow_bands_longer(monkeypatch):
    asked = []

    def ring_run(sim, name, levels, fastest_hz):
        asked.extend(levels)
        return [400e6] * len(levels)

    monkeypatch.setattr(pump, "ring_run", ring_run)
    monkeypatch.setattr(pump, "_ring_table", lambda sim: {})
    pump.band_survey(None)
    assert len(asked) == 2 * pump.BANDS
    for band, _, _, read in asked:
        assert read == (pump.SLOW_READ_S if band in pump.SLOW_BANDS else pump.READ_S)
    assert pump.read_time(0) == pump.READ_S and pump.read_time(pump.BANDS - 1) == pump.SLOW_READ_S
