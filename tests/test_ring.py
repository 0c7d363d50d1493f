import numpy as np
import pytest

from dorac import ring
from dorac.spice import SimulationError


def test_band_overlap_takes_least_pair():
    table = np.array([[500.0, 1000.0], [400.0, 800.0], [300.0, 420.0]])
    # bands 0 and 1 share 500..800, bands 1 and 2 share 400..420
    assert ring.band_overlap(table) == pytest.approx(100 * 20 / 410)


def test_band_overlap_negative_on_gap():
    table = np.array([[500.0, 1000.0], [300.0, 450.0]])
    assert ring.band_overlap(table) < 0


def test_point_near_prefers_middle_of_window():
    vctrls = [0.8, 1.05, 1.3]
    table = np.array([[700e6, 900e6, 1100e6], [500e6, 800e6, 1000e6], [400e6, 600e6, 800e6]])
    band, vctrl = ring.point_near(table, vctrls, 800e6)
    assert band == 1
    assert vctrl == pytest.approx(1.05)


def test_point_near_raises_when_out_of_reach():
    with pytest.raises(SimulationError):
        ring.point_near(np.array([[100e6, 200e6]]), [0.8, 1.3], 800e6)


def test_staircase_holds_each_level_for_its_window():
    levels = [0.8, 0.9, 1.0]
    text = ring.staircase(levels, 20e-9)
    values = [float(x) for x in text.split()]
    times, volts = values[0::2], values[1::2]
    assert times == sorted(times)
    for (begin, end), level in zip(ring.windows(len(levels), 20e-9), levels):
        assert np.interp((begin + end) / 2, times, volts) == pytest.approx(level)


def test_band_overlap_max_takes_largest_pair_in_either_order():
    wide = [500.0, 1000.0]
    # bands 0 and 1 share 500..800 (46 %), bands 1 and 2 share 400..420 (4.9 %)
    table = np.array([wide, [400.0, 800.0], [300.0, 420.0]])
    assert ring.band_overlap_max(table) == pytest.approx(100 * 300 / 650)
    flipped = np.array([[800.0, 1600.0], [700.0, 840.0], [420.0, 840.0]])
    # bands 0 and 1 share 800..840 (4.9 %), bands 1 and 2 share 700..840 (18 %)
    assert ring.band_overlap_max(flipped) == pytest.approx(100 * 140 / 770)


def test_overlap_needs_two_bands():
    with pytest.raises(SimulationError):
        ring.band_overlap_max(np.array([[500.0, 1000.0]]))


def test_follower_offset_against_divider_share():
    assert ring.follower_offset(0.990, 0.80) == pytest.approx(0.030)
    assert ring.follower_offset(0.930, 0.80) == pytest.approx(-0.030)


def slow_band_table(spans, hz, stop):
    t = np.arange(0.0, stop, 20e-12)
    out = 0.9 * (1 + np.sign(np.sin(2 * np.pi * hz * t)))
    return {"time": t, "v(ls_out)": out, "v(vclk)": np.full_like(t, 1.8), "v(vreg)": np.full_like(t, 1.2)}


@pytest.mark.parametrize("hz, runs", [(400e6, 1), (110e6, 2)])
def test_short_read_window_is_stretched(monkeypatch, hz, runs):
    asked = []

    def run_staircase(sim, name, band, levels, start, fastest_hz, read_s, settle_s):
        asked.append(read_s)
        spans = ring.windows(len(levels), start, read_s, settle_s)
        return slow_band_table(spans, hz, spans[-1][1] + 1e-9), spans

    monkeypatch.setattr(ring, "run_staircase", run_staircase)
    points = ring.read_staircase(None, "tuning_band7", 7, [0.8, 0.9], 40e-9)
    assert asked == [ring.READ_S * stretch for stretch in ring.READ_STRETCHES[:runs]]
    assert [p["frequency"] for p in points] == pytest.approx([hz, hz], rel=2e-3)


def test_read_window_still_short_fails(monkeypatch):
    def run_staircase(sim, name, band, levels, start, fastest_hz, read_s, settle_s):
        spans = ring.windows(len(levels), start, read_s, settle_s)
        return slow_band_table(spans, 5e6, spans[-1][1] + 1e-9), spans

    monkeypatch.setattr(ring, "run_staircase", run_staircase)
    with pytest.raises(SimulationError, match="times as long"):
        ring.read_staircase(None, "tuning_band7", 7, [0.8, 0.9], 40e-9)


def test_ring_run_stretches_every_read_until_two_periods_fit(monkeypatch):
    from dorac import decks

    asked = []

    def run(sim, name, levels, fastest_hz):
        asked.append([read for _, _, _, read in levels])
        if len(asked) < 3:
            raise ring.ShortWindow("read window holds 1 periods, 2 needed")
        return [{"frequency": 130e6, "movement": 0.0}] * len(levels)

    monkeypatch.setattr(decks, "_ring_run", run)
    levels = [(7, 1.025, 40e-9, 7e-9), (6, 1.025, 5e-9, 7e-9)]
    assert decks.ring_run(None, "ring_survey", levels, 1e9) == [130e6, 130e6]
    assert asked == [[7e-9 * stretch] * 2 for stretch in ring.READ_STRETCHES]
    asked.clear()
    monkeypatch.setattr(decks, "_ring_run", lambda *args: (_ for _ in ()).throw(ring.ShortWindow("short")))
    with pytest.raises(SimulationError, match="times as long"):
        decks.ring_run(None, "ring_survey", levels, 1e9)


def test_ring_run_stretches_every_settle_while_vreg_moves(monkeypatch):
    from dorac import decks

    settles = []

    def run(sim, name, levels, fastest_hz):
        settles.append([settle for _, _, settle, _ in levels])
        movement = 2 * ring.VREG_SETTLED_V if len(settles) < 2 else 0.0
        return [{"frequency": 500e6, "movement": movement}] * len(levels)

    monkeypatch.setattr(decks, "_ring_run", run)
    levels = [(7, 1.025, 40e-9, 7e-9), (6, 1.025, 5e-9, 7e-9)]
    assert decks.ring_run(None, "ring_survey", levels, 1e9) == [500e6, 500e6]
    assert settles == [[40e-9, 5e-9], [80e-9, 10e-9]]


def test_stretched_is_bounded_and_names_what_ran_out():
    calls = []

    def unsettled(read_stretch, wait_stretch):
        calls.append((read_stretch, wait_stretch))
        raise ring.Unsettled("vreg moves")

    with pytest.raises(SimulationError, match="every wait 4 times as long"):
        ring.stretched("band", unsettled)
    assert calls == [(1, stretch) for stretch in ring.WAIT_STRETCHES]

    calls.clear()

    def short_then_unsettled(read_stretch, wait_stretch):
        calls.append((read_stretch, wait_stretch))
        if read_stretch < 2:
            raise ring.ShortWindow("short")
        if wait_stretch < 4:
            raise ring.Unsettled("moving")
        return "read"

    assert ring.stretched("band", short_then_unsettled) == "read"
    assert calls == [(1, 1), (2, 1), (2, 2), (2, 4)]


def test_read_points_needs_two_whole_periods():
    table = slow_band_table(None, 100e6, 60e-9)
    with pytest.raises(ring.ShortWindow):
        ring.read_points(table, [(5e-9, 25e-9)])
    point, = ring.read_points(table, [(5e-9, 40e-9)])
    assert point["frequency"] == pytest.approx(100e6, rel=1e-3)
    assert point["movement"] == pytest.approx(0.0, abs=1e-12)


def test_check_settled_flags_a_moving_level():
    points = [{"movement": 1e-3}, {"movement": -ring.VREG_SETTLED_V}]
    with pytest.raises(ring.Unsettled, match="window 2"):
        ring.check_settled(points)
    assert ring.check_settled(points[:1]) == points[:1]


def test_window_drift_over_whole_periods():
    t = np.linspace(0.0, 100e-9, 20001)
    period = 2e-9
    ripple = 0.01 * np.sin(2 * np.pi * t / period)
    assert ring.window_drift(t, 1.2 + ripple, period, 20e-9, 80e-9) == pytest.approx(0.0, abs=1e-6)
    drift = ring.window_drift(t, 1.2 + 1e3 * t + ripple, period, 20e-9, 80e-9)
    assert drift == pytest.approx(1e3 * (60e-9 - ring.AVERAGE_CYCLES * period), rel=1e-2)
    with pytest.raises(SimulationError):
        ring.window_drift(t, ripple, period, 20e-9, 30e-9)


def test_step_times_keep_the_nominal_waits_and_hold_whole_reads():
    # the ring at 528 MHz, as band 3 runs at tt
    step_at, end, before_from, after_from = ring.step_times(528e6)
    assert (step_at, end) == pytest.approx((ring.STEP_AT_S, ring.STEP_END_S))
    assert step_at - before_from == pytest.approx(ring.BEFORE_STEP_CYCLES / 528e6)
    assert end - after_from == pytest.approx(ring.AFTER_STEP_CYCLES / 528e6)

    # a slow ring gets reads of its own cycles, and the waits grow to hold them
    step_at, end, before_from, after_from = ring.step_times(100e6, stretch=2)
    assert step_at - before_from == pytest.approx(ring.BEFORE_STEP_CYCLES / 100e6)
    assert end - after_from == pytest.approx(ring.AFTER_STEP_CYCLES / 100e6)
    assert before_from - ring.START_S >= 2 * ring.START_WAIT_S and after_from - step_at >= 2 * ring.STEP_WAIT_S
