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

    def run_staircase(sim, name, band, levels, start, fastest_hz, read_s):
        asked.append(read_s)
        spans = ring.windows(len(levels), start, read_s)
        return slow_band_table(spans, hz, spans[-1][1] + 1e-9), spans

    monkeypatch.setattr(ring, "run_staircase", run_staircase)
    points = ring.read_staircase(None, "tuning_band7", 7, [0.8, 0.9], 40e-9)
    assert asked == [ring.READ_S * stretch for stretch in ring.READ_STRETCHES[:runs]]
    assert [p["frequency"] for p in points] == pytest.approx([hz, hz], rel=2e-3)


def test_read_window_still_short_fails(monkeypatch):
    def run_staircase(sim, name, band, levels, start, fastest_hz, read_s):
        spans = ring.windows(len(levels), start, read_s)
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
            raise ValueError("1 rising crossings found, at least 2 needed")
        return [130e6] * len(levels)

    monkeypatch.setattr(decks, "_ring_run", run)
    levels = [(7, 1.025, 40e-9, 7e-9), (6, 1.025, 5e-9, 7e-9)]
    assert decks.ring_run(None, "ring_survey", levels, 1e9) == [130e6, 130e6]
    assert asked == [[7e-9 * stretch] * 2 for stretch in ring.READ_STRETCHES]
    asked.clear()
    monkeypatch.setattr(decks, "_ring_run", lambda *args: (_ for _ in ()).throw(ValueError("short")))
    with pytest.raises(SimulationError, match="times as long"):
        decks.ring_run(None, "ring_survey", levels, 1e9)
