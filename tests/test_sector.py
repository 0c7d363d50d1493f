import numpy as np
import pytest

from dorac import sector
from dorac.spice import SimulationError


def test_coil_resistance_gives_the_asked_q():
    for q in sector.COIL_Q:
        assert sector.coil_q(sector.coil_resistance(q)) == pytest.approx(q, rel=1e-6)


def test_coil_resistance_nominal_matches_the_netlist():
    # spice/sector.spice defaults the coil to 4.93 ohm for Q 11
    assert sector.coil_resistance(11) == pytest.approx(4.93, abs=0.01)


def test_coil_resistance_falls_as_q_rises():
    low, high = sector.coil_resistance(10), sector.coil_resistance(12)
    assert low > high
    # the series loss alone would scale as 1/Q; the end shunts take a little more
    assert low / high == pytest.approx(1.2, rel=0.02)


@pytest.mark.parametrize("q", [0, -11, float("nan"), 1e6])
def test_coil_resistance_refuses_bad_q(q):
    with pytest.raises(ValueError):
        sector.coil_resistance(q)


def test_switching_gives_the_edge_in_order():
    assert sector.switching(5e-9, 0) == [(5e-9, 1), (5e-9 + sector.EDGE_S, 0)]
    assert sector.switching(5e-9, 1) == [(5e-9, 0), (5e-9 + sector.EDGE_S, 1)]


def sine_cycles(amplitudes, period=1e-9, points=200):
    t = np.arange(len(amplitudes) * points + 1) * period / points
    envelope = np.append(np.repeat(amplitudes, points), amplitudes[-1])
    return t, 0.9 + envelope * np.sin(2 * np.pi * t / period)


def test_least_swing_takes_smallest_cycle_either_order():
    for amplitudes in ([0.9, 0.9, 0.6, 0.9], [0.6, 0.9, 0.9, 0.9], [0.9, 0.9, 0.9, 0.6]):
        t, v = sine_cycles(amplitudes)
        assert sector.least_swing(t, v, 1e-9) == pytest.approx(1.2, rel=1e-3)


def test_least_swing_needs_three_cycles():
    t, v = sine_cycles([0.9, 0.9])
    with pytest.raises(SimulationError):
        sector.least_swing(t, v, 1e-9)


def coil_waves(phase, damping=0.0):
    t = np.linspace(0, 10e-9, 10001)
    w = 2 * np.pi * 700e6
    waves = {"time": t, "v(grid)": 0.9 + 1.0 * np.cos(w * t), "v(xsector.mid)": np.full_like(t, 0.9)}
    for k in sector.COILS:
        waves[f"l.xsector.xcoil{k}.l1#branch"] = 0.02 * np.cos(w * t + phase)
        waves[f"@r.xsector.xrdamp{k}.rbody[i]"] = damping * np.cos(w * t)
    return waves


def test_coil_power_in_phase_sums_both_coils():
    # 1 V and 20 mA in phase give 10 mW a coil
    assert sector.coil_power(coil_waves(0.0)) == pytest.approx(0.020, rel=1e-3)


def test_coil_power_reactive_current_dissipates_nothing():
    assert abs(sector.coil_power(coil_waves(np.pi / 2))) < 1e-5


def test_coil_power_counts_damping_current_back_to_the_grid():
    # current from the coil end back into the grid through the damping adds to what the grid gives up
    assert sector.coil_power(coil_waves(0.0, damping=-0.01)) == pytest.approx(0.030, rel=1e-3)


def test_coil_power_needs_every_column():
    waves = coil_waves(0.0)
    del waves["@r.xsector.xrdamp2.rbody[i]"]
    with pytest.raises(KeyError):
        sector.coil_power(waves)


def test_filter_level_adds_the_charge_the_capacitor_gave_up():
    t = np.linspace(0, 10e-9, 1001)
    tail = {"time": t, "v(vclk)": 1.75 - 1e-3 * t / 10e-9, "i(vi_vclkf)": np.full_like(t, 2e-3)}
    filter_ = {"capacitance": 3e-9, "resistance": 30.0}
    level, current = sector.filter_level(tail, "vclkf", "vclk", 1.8, filter_)
    # 1 mV fall on 3 nF in 10 ns is 0.3 mA the supply did not show
    assert current == pytest.approx(2.3e-3)
    assert level == pytest.approx(1.8 - 2.3e-3 * 30.0)


def test_wrapped_delays_unwrap_across_the_period():
    period = 1e-9
    edges = np.array([10.98e-9, 12.01e-9, 12.99e-9])
    delays = sector.wrapped_delays(edges, 0.0, period)
    assert np.ptp(delays) == pytest.approx(0.03e-9)


def edge_train(step, drift=0.0, period=1.25e-9, step_at=30e-9):
    edges = np.arange(20e-9, 40e-9, period) + 0.3e-9
    edges = edges + drift * (edges - step_at) + np.where(edges > step_at, step, 0.0)
    return edges


@pytest.mark.parametrize("step", [3e-12, -3e-12])
def test_step_response_reads_a_step_of_either_sign(step):
    shift, slope = sector.step_response(edge_train(step), 0.0, 1.25e-9, 30e-9, 25e-9, 36.25e-9)
    assert shift == pytest.approx(3e-12, rel=1e-3)
    assert abs(slope) < 1e-9


def test_step_response_reports_drift_and_counts_it():
    # 0.1 ps/ns before and after the step
    shift, slope = sector.step_response(edge_train(0.0, drift=1e-4), 0.0, 1.25e-9, 30e-9, 25e-9, 36.25e-9)
    assert slope == pytest.approx(1e-4, rel=1e-3)
    assert shift == pytest.approx(1e-4 * 10e-9, rel=0.15)


def test_step_response_refuses_missing_edges():
    edges = edge_train(3e-12)
    with pytest.raises(SimulationError):
        sector.step_response(edges[::3], 0.0, 1.25e-9, 30e-9, 25e-9, 36.25e-9)


def test_worst_picks_either_order():
    low, high = {"swing": 0.91}, {"swing": 0.95}
    assert sector.worst([low, high], "swing", min) == 0.91
    assert sector.worst([high, low], "swing", min) == 0.91
    assert sector.worst([low, high], "swing", max) == 0.95
    with pytest.raises(SimulationError):
        sector.worst([], "swing", min)


def test_window_refuses_a_short_record():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(SimulationError):
        sector.window({"time": t, "v(grid)": t}, 0, 1e-9)
