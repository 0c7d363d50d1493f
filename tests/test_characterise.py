import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from dorac import characterise, model
from dorac.spice import SimulationError

VCTRLS = np.array(characterise.TUNING_VCTRLS)


def loop(band_step_hz=62e6, kvco_hz_per_v=700e6, low_hz=380e6):
    table = [[low_hz + band * band_step_hz + kvco_hz_per_v * (v - VCTRLS[0]) for v in VCTRLS] for band in range(8)]
    p = model.LoopParameters(tuning_vctrl_v=VCTRLS, tuning_hz=table, r_ohm=4.1e3, c1_f=116e-12, c2_f=2.1e-12,
                             regulator_tau_s=4e-9, fast_r_ohm=4.1e3 / math.sqrt(3))
    currents = [(icp * 1.01, icp * 0.99) for icp in p.icp_per_code_a]
    return p, currents


def test_filter_fit_recovers_values():
    f = np.geomspace(*characterise.FILTER_BAND_HZ, 44)
    s = 2j * math.pi * f
    admittance = s * 2.04e-12 + 1 / (4.1e3 + 1 / (s * 116e-12))
    values = characterise.fit_filter(f, admittance)
    assert values["r_ohm"] == pytest.approx(4.1e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(116e-12, rel=1e-6)
    assert values["c2_f"] == pytest.approx(2.04e-12, rel=1e-6)


def test_presets_lock_point():
    p, _ = loop()
    chosen = characterise.presets(p, 12)
    assert set(chosen) >= {"band", "dac_code", "dac_v", "icp_code", "icp_a", "vctrl_v", "kvco_hz_per_v", "r_ohm"}
    assert model.ring_frequency(p, chosen["band"], chosen["vctrl_v"]) == pytest.approx(600e6, rel=1e-3)
    assert chosen["dac_v"] == p.dac_levels_v[chosen["dac_code"]]


def test_figures_for_one_n():
    p, currents = loop()
    judged, detail, failure = characterise.loop_figures(p, 16, currents)
    assert failure is None
    assert [name for name, _ in judged] == ["bandwidth_mhz", "phase_margin_deg", "relock_us"]
    assert all("n16" in name for name, _ in detail)
    assert 1.5 < dict(judged)["bandwidth_mhz"] < 3.0


def test_each_code_gets_its_own_table_at_its_mean_lock(monkeypatch):
    p, currents = loop()
    picked = {n: characterise.choose(p, n, currents)[1] for n in characterise.N_VALUES}
    own = picked[16]["icp_code"]
    measured = []

    def charge_table(sim, table_p, code, vctrl, table_currents):
        measured.append((code, vctrl))
        return replace(table_p, charge_offsets_s=(-1e-11, 0.0, 1e-11), charge_c=(-1e-15 * code, 0.0, 1e-15))

    monkeypatch.setattr(characterise, "charge_table", charge_table)
    monkeypatch.setitem(characterise._measured, "folder", {"charge_table": (own, picked[16]["vctrl_v"])})
    tables = characterise.code_tables(SimpleNamespace(folder="folder"), p, currents)
    codes = {chosen["icp_code"] for chosen in picked.values()}
    fast_codes = {model.fast_code(code) for code in codes}
    assert set(tables) == codes | fast_codes and tables[own] is p
    for code, vctrl in measured:
        assert code != own
        users = [c["vctrl_v"] for c in picked.values() if code in (c["icp_code"], model.fast_code(c["icp_code"]))]
        assert vctrl == pytest.approx(np.mean(users))
    assert sorted(code for code, _ in measured) == sorted((codes | fast_codes) - {own})

    # each N relocks on its own code's table, and the fast lock on its fast code's
    relocked = []
    monkeypatch.setattr(characterise, "relock",
                        lambda table_p, chosen, n, fast=None: relocked.append((table_p, fast)) or (1e-6, 0.0))
    monkeypatch.setattr(characterise, "switch_back", lambda *args: (0.0, 0.0))
    n = next(n for n, chosen in picked.items() if chosen["icp_code"] != own)
    characterise.loop_figures(p, n, currents, tables)
    code = picked[n]["icp_code"]
    table_p, fast = relocked[-1]
    assert table_p.charge_c == (-1e-15 * code, 0.0, 1e-15) and table_p.n == n
    fast_code = model.fast_code(code)
    assert fast.p.charge_c == (-1e-15 * fast_code, 0.0, 1e-15) and fast.p.r_ohm == p.fast_r_ohm
    assert fast.icp_a == p.icp_per_code_a[fast_code] and fast.until_edge == model.FAST_CYCLES - 1
    assert relocked[0][1] is None


def test_calibration_failure_gives_no_judged_figure():
    p, currents = loop(band_step_hz=5e6, kvco_hz_per_v=100e6)
    judged, detail, failure = characterise.loop_figures(p, 16, currents)
    assert judged == []
    assert failure.startswith("N=16")
    assert ("calibration_failed_n16", 1) in detail


# pump characteristic and wake bench readings

class FakePump:
    def __init__(self, result):
        self.result = result
        self.asked = []

    def charge_characteristic(self, sim, vctrl, icp_code):
        self.asked.append((vctrl, icp_code))
        return self.result


def test_charge_characteristic_is_read(monkeypatch):
    import dorac

    table = {"offsets_s": [-2e-11, 0.0, 2e-11], "charge_c": [-1e-15, 0.1e-15, 1.2e-15], "leakage_a": 2e-10,
             "icp_code": 7}
    fake = FakePump(table)
    monkeypatch.setattr(dorac, "pump", fake, raising=False)
    offsets, charge, leakage = characterise.charge_characteristic(None, 7, 1.096)
    assert offsets == (-2e-11, 0.0, 2e-11) and charge[2] == 1.2e-15 and leakage == 2e-10
    assert fake.asked == [(1.096, 7)]


def test_charge_table_takes_the_code_currents(monkeypatch):
    import dorac

    table = {"offsets_s": [-2e-11, 0.0, 2e-11], "charge_c": [-1e-15, 0.1e-15, 1.2e-15], "leakage_a": 2e-10,
             "icp_code": 3}
    monkeypatch.setattr(dorac, "pump", FakePump(table), raising=False)
    monkeypatch.setattr(characterise, "with_long_pulses", lambda sim, code, vctrl, offsets, charge: (offsets, charge))
    p, currents = loop()
    p = characterise.charge_table(None, p, 3, 1.035, currents)
    assert p.charge_up_a == currents[3][0] and p.charge_down_a == currents[3][1]
    assert p.charge_c[0] == -1e-15 and p.pump_leakage_a == 2e-10


@pytest.mark.parametrize("table", [
    {"offsets_s": [0.0, -2e-11, 2e-11], "charge_c": [0.0, 0.0, 0.0], "leakage_a": 0.0, "icp_code": 4},
    {"offsets_s": [-2e-11, 0.0, 2e-11], "charge_c": [0.0, 0.0], "leakage_a": 0.0, "icp_code": 4},
    {"offsets_s": [-2e-11, 0.0, 2e-11], "charge_c": [0.0, float("nan"), 0.0], "leakage_a": 0.0, "icp_code": 4},
    {"offsets_s": [-2e-11, 0.0, 2e-11], "charge_c": [0.0, 0.0, 0.0], "leakage_a": 0.0, "icp_code": 5},
    {"offsets_s": [-2e-11, 0.0, 2e-11], "charge_c": [0.0, 0.0, 0.0], "leakage_a": 0.0},
])
def test_garbled_charge_characteristic_fails(monkeypatch, table):
    import dorac

    monkeypatch.setattr(dorac, "pump", FakePump(table), raising=False)
    with pytest.raises(characterise.SimulationError):
        characterise.charge_characteristic(None, 4, 1.05)


def test_start_delay_waits_for_the_last_slow_cycle():
    from dorac import wake

    slow = np.cumsum(np.full(10, 2e-9))
    fast = slow[-1] + np.cumsum(np.full(40, 1.25e-9))
    started = wake.start_delay(np.concatenate((slow, fast)), 800e6)
    assert started == pytest.approx(slow[-1])

    # a late wobble past the tolerance moves the start
    edges = np.concatenate((slow, fast))
    edges[30:] += 0.2e-9
    assert wake.start_delay(edges, 800e6) == pytest.approx(edges[30])


def test_start_delay_that_never_settles_fails():
    from dorac import wake

    with pytest.raises(characterise.SimulationError):
        wake.start_delay(np.cumsum(np.full(20, 2e-9)), 800e6)


def test_preceding_edge_of_each_stage():
    from dorac import wake

    earlier = np.array([1.0, 2.0, 3.0])
    assert list(wake.preceding(earlier, np.array([1.4, 3.9]))) == pytest.approx([0.4, 0.9])
    with pytest.raises(characterise.SimulationError):
        wake.preceding(earlier, np.array([0.5]))


def test_sector_buffer_starts_on_a_reference_edge_after_the_start_delay():
    from dorac import wake

    assert wake.sbuf_start(137.8e-9) - wake.WAKE_AT_S == pytest.approx(model.START_CYCLES * 20e-9)
    assert wake.sbuf_start(220e-9) - wake.WAKE_AT_S == pytest.approx(220e-9)
    with pytest.raises(characterise.SimulationError):
        wake.sbuf_start(221e-9)


def test_grid_excursion_reads_each_coil_and_the_midrail():
    from dorac import wake

    t = np.linspace(0.0, 100e-9, 1001)
    current = 0.05 * np.sin(2 * np.pi * 186e6 * t) * (t > 50e-9)
    waves = {"time": t, "v(xsector.mid)": 0.9 + 10 * current}
    for coil, scale in zip(wake.COILS, (1.0, 0.5)):
        outer = np.full_like(t, 0.9)
        waves[f"v(xsector.xcoil{coil}.x)"] = outer + scale * current * wake.COIL_R_OHM
        waves[f"v(xsector.coil{coil})"] = outer
    excursion = wake.grid_excursion(waves, 0.0, 100e-9)
    assert excursion["coil_peak_a"][1] == pytest.approx(0.05, rel=1e-2)
    assert excursion["coil_peak_a"][2] == pytest.approx(0.025, rel=1e-2)
    assert excursion["mid_min_v"] == pytest.approx(0.4, abs=5e-3)
    assert excursion["mid_max_v"] == pytest.approx(1.4, abs=5e-3)

    # before the drive starts nothing moves
    quiet = wake.grid_excursion(waves, 0.0, 49e-9)
    assert quiet["coil_peak_a"][1] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(characterise.SimulationError):
        wake.grid_excursion(waves, 200e-9, 300e-9)


def test_stale_code_woken_where_the_ring_is_faster():
    p, currents = loop()
    p, chosen = characterise.choose(p, 16, currents)
    vctrls = np.array(characterise.STALE_VCTRLS)
    band = chosen["band"]
    row = model.ring_frequency(p, band, vctrls)
    slow = (1.71, np.tile(row, (8, 1)))
    fast = (1.89, np.tile(row * 1.05, (8, 1)))
    (cold, _, cold_error), (hot, _, hot_error) = characterise.stale_relock(p, chosen, [slow, fast], 1.8)

    # woken on the fast side the ring runs 5 % fast and the DAC gives 5 % more, the other way both less
    assert cold_error > 5 and hot_error < -5
    assert cold is not None and hot is not None and cold > 0.2e-6


# settled tuning staircase

def square(t, frequency_hz, high=1.2):
    return np.where((t * frequency_hz) % 1.0 < 0.5, high, 0.0)


def test_schedule_waits_for_band_switches_and_steps():
    points = [(0.80, 0), (0.80, 1), (0.925, 1), (0.925, 0)]
    read, tau = characterise.TUNING_READ_S, 10e-9
    vctrl_corners, band_corners, spans, stop = characterise.schedule(points, [read] * 4, tau)
    start = characterise.START_WAIT[0] + characterise.START_WAIT[1] * tau
    assert spans[0] == pytest.approx((start, start + read))
    assert spans[1][0] - spans[0][1] == pytest.approx(characterise.BAND_WAIT[0] + characterise.BAND_WAIT[1] * tau)
    assert spans[2][0] - spans[1][1] == pytest.approx(characterise.settle_time(0.125, tau))
    assert characterise.settle_time(0.125, tau) > characterise.settle_time(0.025, tau) > 3 * tau
    assert characterise.settle_time(0.025, 2 * tau) > characterise.settle_time(0.025, tau)
    assert [band for _, band in band_corners] == [0, 1, 0]
    assert vctrl_corners[-1][1] == 0.925 and stop == pytest.approx(spans[-1][1])
    with pytest.raises(ValueError):
        characterise.schedule([(0.925, 0), (0.80, 0)], [read] * 2, tau)


def test_read_span_gives_frequency_and_vreg_movement():
    t = np.arange(0, 60e-9, 2e-12)
    out = square(t, 500e6)
    vclk = np.full_like(t, 1.8)
    vreg = 1.2 + 1e-3 * (t - 20e-9) / 20e-9
    frequency, movement = characterise.read_span(t, out, vclk, vreg, 20e-9, 40e-9)
    assert frequency == pytest.approx(500e6, rel=1e-3)

    # a period mean at each end of the window, so a 1 mV ramp reads a little under 1 mV, rising
    assert 0.7e-3 < movement < 1e-3
    assert characterise.read_span(t, out, vclk, -vreg, 20e-9, 40e-9)[1] == pytest.approx(-movement)


def test_read_span_with_less_than_two_periods_fails():
    from dorac import ring

    t = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(ring.ShortWindow):
        characterise.read_span(t, square(t, 80e6), np.full_like(t, 1.8), np.full_like(t, 1.2), 20e-9, 40e-9)


TAU_S = 8e-9


def staircase_waves(points, drifting, stretch=1):
    """a ring at 400 MHz plus 50 MHz a band, vreg still at every read but the drifting point's"""
    _, _, spans, stop = characterise.schedule(points, characterise.read_times(points), TAU_S, stretch=stretch)
    t = np.arange(0, stop + 1e-9, 5e-12)
    out = np.zeros_like(t)
    vreg = np.full_like(t, 1.2)
    for (vctrl, band), (begin, end) in zip(points, spans):
        inside = (t >= begin - 5e-9) & (t <= end)
        out[inside] = square(t[inside], 400e6 + 50e6 * band + 1e9 * (vctrl - 0.8))
        if (vctrl, band) == drifting:
            vreg[inside] += 0.3e-3 * (t[inside] - begin) / (end - begin)
    return {"time": t, "v(ls_out)": out, "v(vclk)": np.full_like(t, 1.8), "v(vreg)": vreg}


@pytest.mark.parametrize("drifting", [None, (0.925, 1)])
def test_staircase_fails_on_a_level_that_has_not_settled(monkeypatch, drifting):
    from dorac import ring

    points = [(0.80, 0), (0.80, 1), (0.925, 1), (0.925, 0)]
    monkeypatch.setattr(ring, "chain", lambda sim, band, source: "xring vreg logic_low logic_low logic_low logic_start")
    stops = []

    def transient(sim, name, circuit, stop, saved):
        stops.append(stop)
        return staircase_waves(points, drifting, ring.WAIT_STRETCHES[len(stops) - 1])

    monkeypatch.setattr(characterise, "_transient", transient)
    sim = SimpleNamespace(corner=SimpleNamespace(vdd=1.8))
    if drifting:
        with pytest.raises(characterise.SimulationError, match="band 1 at 0.925"):
            characterise.staircase(sim, "table", points, characterise.read_times(points), TAU_S)
        assert len(stops) == len(ring.WAIT_STRETCHES) and stops == sorted(stops)
        return
    readings = characterise.staircase(sim, "table", points, characterise.read_times(points), TAU_S)
    assert [f for f, _ in readings] == pytest.approx([400e6, 450e6, 575e6, 525e6], rel=1e-3)
    assert max(abs(moved) for _, moved in readings) < 1e-9
    assert len(stops) == 1


def test_staircase_repeats_with_longer_waits_until_settled(monkeypatch):
    from dorac import ring

    points = [(0.80, 0), (0.80, 1), (0.925, 1), (0.925, 0)]
    monkeypatch.setattr(ring, "chain", lambda sim, band, source: "xring vreg logic_low logic_low logic_low logic_start")
    stops = []

    def transient(sim, name, circuit, stop, saved):
        stops.append(stop)
        # settled from the second run on
        drifting = (0.925, 1) if len(stops) == 1 else None
        return staircase_waves(points, drifting, ring.WAIT_STRETCHES[len(stops) - 1])

    monkeypatch.setattr(characterise, "_transient", transient)
    readings = characterise.staircase(SimpleNamespace(corner=SimpleNamespace(vdd=1.8)), "table", points,
                                      characterise.read_times(points), TAU_S)
    assert len(stops) == 2 and stops[1] > stops[0]
    assert [f for f, _ in readings] == pytest.approx([400e6, 450e6, 575e6, 525e6], rel=1e-3)


@pytest.mark.parametrize("hz, runs", [(400e6, 1), (60e6, 3)])
def test_staircase_stretches_every_read_until_two_periods_fit(monkeypatch, hz, runs):
    from dorac import ring

    points = [(0.80, 0), (0.80, 1), (0.925, 1)]
    monkeypatch.setattr(ring, "chain", lambda sim, band, source: "xring vreg logic_low logic_low logic_low logic_start")
    stops = []

    def transient(sim, name, circuit, stop, saved):
        stops.append(stop)
        t = np.arange(0, stop + 1e-9, 5e-12)
        return {"time": t, "v(ls_out)": square(t, hz), "v(vclk)": np.full_like(t, 1.8), "v(vreg)": np.full_like(t, 1.2)}

    monkeypatch.setattr(characterise, "_transient", transient)
    readings = characterise.staircase(SimpleNamespace(corner=SimpleNamespace(vdd=1.8)), "table", points,
                                      characterise.read_times(points), TAU_S)
    assert len(stops) == runs and stops == sorted(stops)
    assert [f for f, _ in readings] == pytest.approx([hz] * len(points), rel=2e-3)


def test_staircase_with_a_window_still_short_fails(monkeypatch):
    from dorac import ring

    points = [(0.80, 0), (0.925, 0)]
    monkeypatch.setattr(ring, "chain", lambda sim, band, source: "xring vreg logic_low logic_low logic_low logic_start")

    def transient(sim, name, circuit, stop, saved):
        t = np.arange(0, stop + 1e-9, 5e-12)
        return {"time": t, "v(ls_out)": square(t, 20e6), "v(vclk)": np.full_like(t, 1.8), "v(vreg)": np.full_like(t, 1.2)}

    monkeypatch.setattr(characterise, "_transient", transient)
    with pytest.raises(SimulationError, match="read windows 4 times as long"):
        characterise.staircase(SimpleNamespace(corner=SimpleNamespace(vdd=1.8)), "table", points,
                               characterise.read_times(points), TAU_S)


def test_pairs_sit_either_side_of_each_lock(monkeypatch):
    p, currents = loop()
    asked = []

    def staircase(sim, name, points, reads, tau_s):
        asked.extend(points)
        return [(model.ring_frequency(p, band, vctrl) * 1.01, 0.0) for vctrl, band in points]

    monkeypatch.setattr(characterise, "staircase", staircase)
    paired, movement = characterise.lock_pairs(None, p, currents, 8e-9, n_values=[12, 16])
    assert movement == 0.0 and paired.pair_n == (12, 16)
    assert [vctrl for vctrl, _ in asked] == sorted(vctrl for vctrl, _ in asked)
    for n, band, centre in zip(paired.pair_n, paired.pair_band, paired.pair_vctrl_v):
        lock = characterise.choose(p, n, currents)[1]["vctrl_v"]
        assert abs(centre - lock) <= characterise.PAIR_GRID_V / 2 + 1e-9
        assert (round(centre - 0.025, 4), band) in asked and (round(centre + 0.025, 4), band) in asked

    # the pair, 1 % above the table, now sets the gain and moves the lock lower
    chosen = characterise.choose(paired, 16, currents)[1]
    assert chosen["kvco_hz_per_v"] == pytest.approx(1.01 * 700e6, rel=1e-6)
    assert chosen["vctrl_v"] < characterise.choose(p, 16, currents)[1]["vctrl_v"]


def test_pair_that_does_not_rise_fails(monkeypatch):
    p, currents = loop()
    monkeypatch.setattr(characterise, "staircase", lambda sim, name, points, reads, tau_s:
                        [(800e6 - 1e6 * index, 0.0) for index in range(len(points))])
    with pytest.raises(characterise.SimulationError):
        characterise.lock_pairs(None, p, currents, 8e-9, n_values=[16])


def test_cycle_charges_keep_whole_cycles():
    t = np.linspace(0, 100e-9, 10001)
    charge = np.floor((t - 5e-9) / 20e-9 + 1).clip(0) * 3e-15
    edges, charges = characterise.cycle_charges(t, charge, [5.001e-9, 25.001e-9, 45.001e-9, 95.001e-9], 20e-9)
    assert list(edges) == [25.001e-9, 45.001e-9]
    assert charges == pytest.approx([3e-15, 3e-15])


def test_bleed_table_from_the_filter_charge():
    t = np.linspace(0, 4e-6, 40001)
    off = 80e-9
    charge = np.where(t > off, 1e-6 * 100e-9 * np.log1p((t - off) / 100e-9), 0.0)
    times, currents = characterise.bleed_table(t, charge, off)
    assert len(times) == len(characterise.BLEED_EDGES_S) - 1
    assert currents[0] == pytest.approx(1e-6, rel=0.05)
    assert all(later < earlier for earlier, later in zip(currents, currents[1:]))


def test_bleed_table_needs_the_whole_span():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(SimulationError):
        characterise.bleed_table(t, np.zeros_like(t), 80e-9)


def test_wake_windows_take_the_last_whole_cycles():
    from dorac import wake

    edges = np.arange(0, 40) * 1.25e-9
    first, last = wake.last_cycles(edges, 40e-9, 24)
    assert last == pytest.approx(38.75e-9) and (last - first) == pytest.approx(24 * 1.25e-9)
    with pytest.raises(SimulationError, match="24 needed"):
        wake.last_cycles(edges, 20e-9, 24)
    assert wake.final_mean(np.arange(10.0), 4) == pytest.approx(7.5)
    with pytest.raises(SimulationError):
        wake.final_mean(np.arange(3.0), 4)


# fast-lock switch charge

def relaxed(t, on_vctrl, on_c1, at_s, r_ohm=4.1e3, c1_f=116e-12, c2_f=2.1e-12, spread_s=0.0):
    """both nodes' movement for charges on vctrl and C1 arriving evenly over spread_s from at_s"""
    tau = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    final = (on_vctrl + on_c1) / (c1_f + c2_f)
    step = on_vctrl / c2_f - on_c1 / c1_f
    pieces = max(int(spread_s / 1e-12), 1)
    vctrl, c1 = np.zeros_like(t), np.zeros_like(t)
    for k in range(pieces):
        start = at_s + spread_s * (k + 0.5) / pieces if spread_s else at_s
        after = t >= start
        decay = np.exp(-(t[after] - start) / tau)
        vctrl[after] += (final + step * c1_f / (c1_f + c2_f) * decay) / pieces
        c1[after] += (final - step * c2_f / (c1_f + c2_f) * decay) / pieces
    return vctrl, c1, tau


@pytest.mark.parametrize("on_vctrl, on_c1, spread_s", [(20e-15, -20e-15, 0.0), (25e-15, -15e-15, 100e-12),
                                                        (-3e-15, 40e-15, 300e-12), (0.0, 0.0, 0.0)])
def test_switch_split_recovers_the_charge_on_each_node(on_vctrl, on_c1, spread_s):
    at = 5e-9
    t = np.arange(0.0, at + 14 * 8.46e-9, 5e-12)
    vctrl, c1, tau = relaxed(t, on_vctrl, on_c1, at, spread_s=spread_s)
    found_vctrl, found_c1, left = characterise.switch_split(t, vctrl, c1, at, tau, 116e-12, 2.1e-12)
    assert found_vctrl == pytest.approx(on_vctrl, abs=2e-3 * 40e-15)
    assert found_c1 == pytest.approx(on_c1, abs=2e-3 * 40e-15)
    assert left < characterise.SWITCH_SETTLED


def test_switch_split_reports_a_window_that_has_not_settled():
    at = 5e-9
    t = np.arange(0.0, at + 3 * 8.46e-9, 5e-12)
    vctrl, c1, tau = relaxed(t, 20e-15, -20e-15, at)
    assert characterise.switch_split(t, vctrl, c1, at, tau, 116e-12, 2.1e-12)[2] > 0.04


LPF_NETLIST = """* cells
.subckt lpf vctrl preset fast dacout vdd
+ vss
XR1 nc1 vctrl vss sky130_fd_pr__res_high_po W=1.41 L=16.14 mult=1 m=1
XC1 nc1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=63 m=63
.ends
.subckt ring vreg out
.ends
"""


def test_probe_cell_brings_out_c1(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LPF_NETLIST)
    lines = characterise.probe_cell(netlist).splitlines()
    assert lines[:3] == [".subckt lpf_probe vctrl preset fast dacout vdd", "+ vss", "+ nc1"]
    assert lines[-1] == ".ends" and "ring" not in "\n".join(lines)


def test_probe_cell_without_c1_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LPF_NETLIST.replace("nc1", "ncap"))
    with pytest.raises(SimulationError, match="nc1"):
        characterise.probe_cell(netlist)


def fake_pair(lefts):
    calls = []

    def pair(sim, name, vctrl, closed, toggled, injected, stop):
        at = characterise.SWITCH_AT_S
        t = np.arange(at, stop, 10e-12)
        vctrl_moved, c1_moved, _ = relaxed(t, 20e-15, -20e-15, at)
        left = lefts[len(calls)]
        calls.append(stop)
        vctrl_moved[-1] += left * 20e-15 / 2.1e-12
        return t, vctrl_moved, c1_moved

    return pair, calls


def test_switch_edge_reads_again_over_a_longer_run_until_settled(monkeypatch):
    pair, calls = fake_pair([0.1, 0.0])
    monkeypatch.setattr(characterise, "_switch_pair", pair)
    filters = {"r_ohm": 4.1e3, "c1_f": 116e-12, "c2_f": 2.1e-12}
    on_vctrl, on_c1, left = characterise.switch_edge(None, "edge", 1.05, True, True,
                                                     characterise.filter_tau(filters), filters)
    assert len(calls) == 2 and calls[1] - characterise.SWITCH_AT_S == pytest.approx(
        2 * (calls[0] - characterise.SWITCH_AT_S))
    assert on_vctrl == pytest.approx(20e-15, rel=0.01) and left < characterise.SWITCH_SETTLED


def test_switch_edge_that_never_settles_fails(monkeypatch):
    pair, _ = fake_pair([0.1] * len(characterise.SWITCH_STRETCHES))
    monkeypatch.setattr(characterise, "_switch_pair", pair)
    filters = {"r_ohm": 4.1e3, "c1_f": 116e-12, "c2_f": 2.1e-12}
    with pytest.raises(SimulationError, match="keeps"):
        characterise.switch_edge(None, "edge", 1.05, True, True, characterise.filter_tau(filters), filters)


def test_switch_check_that_misses_the_known_charges_fails(monkeypatch):
    monkeypatch.setattr(characterise, "switch_edge", lambda *args, **kwargs: (24e-15, -13e-15, 0.0))
    filters = {"r_ohm": 4.1e3, "c1_f": 116e-12, "c2_f": 2.1e-12}
    with pytest.raises(SimulationError, match="recovered"):
        characterise.switch_check(None, filters, dict(filters, r_ohm=2.4e3))


def test_switch_check_gives_its_largest_error(monkeypatch):
    monkeypatch.setattr(characterise, "switch_edge", lambda *args, **kwargs: (25.2e-15, -15e-15, 0.0))
    filters = {"r_ohm": 4.1e3, "c1_f": 116e-12, "c2_f": 2.1e-12}
    assert characterise.switch_check(None, filters, dict(filters, r_ohm=2.4e3)) == pytest.approx(0.2e-15 / 25e-15)
