import numpy as np
import pytest

from dorac import dividers
from dorac.spice import SimulationError

PERIOD_S = 1e-9


def divided(n, cycles, offset_s=0.3e-9, period_s=PERIOD_S):
    """clk rises and the fb rises of an ideal divide-by-n"""
    clk = np.arange(cycles) * period_s
    fb = clk[::n] + offset_s
    return clk, fb


# count errors

def test_count_errors_known_answer():
    clk, fb = divided(9, 60)
    assert dividers.count_errors(clk, fb, 9, 4) == [0, 0, 0, 0]


def test_count_errors_catches_a_factor_of_two():
    clk, fb = divided(16, 80)
    assert dividers.count_errors(clk, fb, 8, 3) == [8, 8, 8]


def test_count_errors_sees_one_swallowed_cycle():
    clk, _ = divided(1, 60)
    fb = np.array([0.3, 9.3, 17.3, 26.3]) * 1e-9
    assert dividers.count_errors(clk, fb, 9, 3) == [0, -1, 0]


def test_count_errors_missing_fb_edge_fails():
    clk, fb = divided(12, 30)
    with pytest.raises(SimulationError):
        dividers.count_errors(clk, fb, 12, 3)


@pytest.mark.parametrize("n, periods", [(0, 1), (8, 0)])
def test_count_errors_rejects_bad_arguments(n, periods):
    clk, fb = divided(8, 40)
    with pytest.raises(ValueError):
        dividers.count_errors(clk, fb, n, periods)


# worst count

def test_worst_count_picks_the_largest_size_in_both_orders():
    assert dividers.worst_count([0, -2, 1]) == -2
    assert dividers.worst_count([1, -2, 0]) == -2
    assert dividers.worst_count([0, 3, -1]) == 3
    assert dividers.worst_count([-1, 3, 0]) == 3


def test_worst_count_of_nothing_fails():
    with pytest.raises(ValueError):
        dividers.worst_count([])


# count schedule

def test_count_schedule_covers_every_n_in_order():
    periods, schedule, windows, stop = dividers.count_schedule(1e9)
    assert [n for _, n in schedule] == list(dividers.DIVIDE_BY)
    assert schedule[0][0] == 0
    assert len(windows) == len(dividers.DIVIDE_BY)
    assert sum(periods) == pytest.approx(stop, rel=1e-9)
    for (start, n), (opens, closes) in zip(schedule[1:], windows[1:]):
        assert opens >= start + dividers.SAMPLE_CYCLES * 1e-9 - 1e-15
        assert closes - opens >= (2 * n + 1) * 1e-9 - 1e-15


def test_scheduled_counts_on_an_ideal_divider():
    periods, schedule, windows, stop = dividers.count_schedule(1e9)
    clk = np.cumsum(periods) - np.asarray(periods) / 2
    fb = []
    time = windows[0][0] - 2e-9
    for (opens, closes), n in zip(windows, dividers.DIVIDE_BY):
        while time < closes:
            fb.append(time)
            time += n * 1e-9
    errors = dividers.scheduled_counts(clk, np.array(fb) + 0.3e-9, windows)
    assert set(errors) == set(dividers.DIVIDE_BY)
    assert all(not any(values) for values in errors.values())


def test_code_switches_follow_the_schedule():
    switches = dividers.code_switches([(0.0, 8), (10e-9, 9), (20e-9, 12)])
    m0, m1, m2, odd = switches
    assert m2[0] == (0.0, 1) and m0[0] == (0.0, 0)
    assert odd == [(0.0, 0), (10e-9, 0), (10e-9 + dividers.EDGE_S, 1), (20e-9, 1), (20e-9 + dividers.EDGE_S, 0)]
    assert m1[-1][1] == 1


def test_code_switches_needs_a_start_at_zero():
    with pytest.raises(ValueError):
        dividers.code_switches([(1e-9, 8)])


# top speed segments

def test_speed_counts_stop_at_the_first_failing_segment():
    n = dividers.SPEED_N
    clk = np.arange(200) * PERIOD_S
    fb = np.concatenate([clk[10:100:n], clk[100:200:n + 1]]) + 0.3e-9
    segments = [(0.0, 100e-9), (100e-9, 200e-9), (200e-9, 300e-9)]
    results = dividers.speed_counts(clk, fb, segments)
    assert len(results) == 2
    assert not any(results[0])
    assert any(results[1])


def test_speed_counts_mark_a_segment_without_fb_edges():
    clk = np.arange(100) * PERIOD_S
    fb = np.array([5.3e-9, 14.3e-9, 23.3e-9])
    results = dividers.speed_counts(clk, fb, [(0.0, 30e-9), (30e-9, 100e-9)])
    assert results[0] == [0, 0] and results[1] is None


def test_speed_segments_give_every_cycle_a_period():
    periods, segments = dividers.speed_segments([1e9, 2e9])
    assert sum(periods) == pytest.approx(segments[-1][1], rel=1e-9)
    assert segments[1][1] - segments[1][0] == pytest.approx((2 * dividers.SPEED_N + 2) / 2e9, rel=1e-9)
