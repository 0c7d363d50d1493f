import math
from dataclasses import replace

import numpy as np
import pytest

from dorac import model
from dorac.measure import phase_errors, settled_error

VCTRL_POINTS = np.array([0.6, 0.8, 1.05, 1.3, 1.5])
DAC_MID_V = 1.8 * (0.42 + 0.34 * 32 / 63)


def linear_table(centre_hz, band_step_hz, kvco_hz_per_v, centre_v=1.05):
    return [[centre_hz + band * band_step_hz + kvco_hz_per_v * (v - centre_v) for v in VCTRL_POINTS] for band in range(8)]


@pytest.fixture
def loop():
    return model.LoopParameters(tuning_vctrl_v=VCTRL_POINTS, tuning_hz=linear_table(800e6, 0.0, 1.2e9))


def closed_form_hz(p, icp):
    return icp * p.r_ohm * model.kvco(p, 0, 1.05) / (2 * math.pi * p.n)


def analytic_margin_deg(p, f):
    omega = 2 * math.pi * f
    c_series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    radians = (
        math.atan(omega * p.r_ohm * p.c1_f)
        - math.atan(omega * p.r_ohm * c_series)
        - math.atan(omega * p.regulator_tau_s)
        - omega * (p.t_ref_s / 2 + p.latency_s)
    )
    return math.degrees(radians)


# tuning

def test_kvco_from_table(loop):
    assert model.kvco(loop, 3, 1.05) == pytest.approx(1.2e9, rel=1e-6)
    assert model.ring_frequency(loop, 3, 1.30) == pytest.approx(1.1e9)


def paired(loop, n=16, band=3, centre=1.0, low_hz=770e6, high_hz=830e6):
    return replace(loop, n=n, pair_n=(n,), pair_band=(band,), pair_vctrl_v=(centre,), pair_low_hz=(low_hz,),
                   pair_high_hz=(high_hz,))


def test_kvco_near_lock_is_the_pair_slope(loop):
    # another band, another N or a vctrl outside the pair keeps the table's slope
    wide = paired(loop, low_hz=700e6, high_hz=800e6)
    assert model.kvco(wide, 3, 1.0) == pytest.approx(2e9)
    assert model.kvco(wide, 2, 1.0) == pytest.approx(1.2e9)
    assert model.kvco(wide, 3, 1.2) == pytest.approx(1.2e9)
    assert model.kvco(replace(wide, n=15), 3, 1.0) == pytest.approx(1.2e9)


def test_locking_vctrl_on_the_pair_chord(loop):
    # the table puts 800 MHz at 1.05 V; the pair, 25 mV either side of 1.04 V, at 1.03 V
    p = paired(loop, centre=1.04, low_hz=790e6, high_hz=815e6)
    assert model.locking_vctrl(p, 3, 800e6) == pytest.approx(1.015 + 0.05 * 10 / 25)
    assert model.locking_vctrl(replace(p, n=12), 3, 800e6) == pytest.approx(1.05, abs=1e-3)


def test_pair_takes_the_place_of_table_points_in_its_band(loop):
    # a table point at 1.05 V lies between the pair's points, so the band follows the pair there
    p = paired(loop, centre=1.04, low_hz=790e6, high_hz=815e6)
    assert model.ring_frequency(p, 3, [1.015, 1.05, 1.065]) == pytest.approx([790e6, 807.5e6, 815e6])
    assert model.ring_frequency(p, 3, 1.30) == pytest.approx(1.1e9)
    assert model.ring_frequency(p, 2, 1.05) == pytest.approx(800e6)
    assert model.ring_frequency(replace(p, n=12), 3, 1.05) == pytest.approx(800e6)


def test_pair_that_falls_is_refused(loop):
    with pytest.raises(ValueError):
        paired(loop, low_hz=830e6, high_hz=770e6)
    with pytest.raises(ValueError):
        replace(loop, pair_n=(16,), pair_band=(3,), pair_vctrl_v=(1.0,), pair_low_hz=(1e8,), pair_high_hz=())


# linear loop

def test_crossover_matches_closed_form_far_from_zero_and_pole(loop):
    p = replace(loop, c1_f=10e-9, c2_f=0.1e-12, regulator_tau_s=1e-12, latency_s=0.0)
    bandwidth, _ = model.crossover(p, 0, 1.05, 45e-6)
    assert bandwidth == pytest.approx(closed_form_hz(p, 45e-6), rel=0.05)


def test_phase_margin_matches_analytic(loop):
    bandwidth, margin = model.crossover(loop, 0, 1.05, 45e-6)
    assert bandwidth == pytest.approx(closed_form_hz(loop, 45e-6), rel=0.05)
    assert margin == pytest.approx(analytic_margin_deg(loop, closed_form_hz(loop, 45e-6)), abs=2.0)


def test_step_response_settles_to_one(loop):
    assert model.step_response(loop, 0, 1.05, 45e-6, [0.0, 15e-6]) == pytest.approx([0.0, 1.0], abs=0.01)


# edge-to-edge simulation

@pytest.mark.parametrize("phase_error0_s", [2e-9, -2e-9])
def test_settles_from_phase_error(loop, phase_error0_s):
    ref, fb, vctrl = model.simulate(loop, 0, 1.05, 45e-6, phase_error0_s, 150)
    assert phase_errors(ref, fb)[0] == pytest.approx(phase_error0_s, abs=1e-12)
    assert settled_error(ref, fb, 40) < 100e-12
    assert vctrl[-1] == pytest.approx(1.05, abs=1e-3)
    assert np.all(model.near(loop, ref[-40:], fb[-40:]))


def test_phase_step_peak_matches_linear(loop):
    step, cycle = 1e-9, 10
    ref, fb, _ = model.simulate(loop, 0, 1.05, 45e-6, 0.0, 90, ref_step_s=step, step_cycle=cycle)
    shift = (phase_errors(ref, fb)[cycle:] + step) / step
    linear = model.step_response(loop, 0, 1.05, 45e-6, np.linspace(0, 3e-6, 3001))
    assert shift.max() == pytest.approx(linear.max(), rel=0.10)


def test_leakage_offset(loop):
    p = replace(loop, pump_leakage_a=100e-9)
    ref, fb, _ = model.simulate(p, 0, 1.05, 45e-6, 0.0, 300)
    expected = -p.pump_leakage_a * p.t_ref_s / 45e-6
    assert np.mean(phase_errors(ref, fb)[-40:]) == pytest.approx(expected, abs=2e-12)


def test_mismatch_offset(loop):
    p = replace(loop, pump_up_a=47.25e-6, pump_down_a=42.75e-6)
    ref, fb, _ = model.simulate(p, 0, 1.05, 45e-6, 0.0, 300)
    expected = -p.pfd_reset_s * (p.pump_up_a - p.pump_down_a) / p.pump_down_a
    assert np.mean(phase_errors(ref, fb)[-40:]) == pytest.approx(expected, abs=2e-12)


def test_relock_within_limit(loop):
    band, dac_code, icp_code = model.calibrate(loop)
    relock = model.relock_time(loop, band, dac_code, loop.icp_per_code_a[icp_code], 2e-9)
    assert 0.3e-6 < relock < 2e-6


# calibration

def test_calibrate_rising_bands(loop):
    p = replace(loop, n=12, tuning_hz=linear_table(400e6, 60e6, 400e6, DAC_MID_V))
    band, dac_code, icp_code = model.calibrate(p)
    assert band == 3
    step_hz = 400e6 * (p.dac_levels_v[1] - p.dac_levels_v[0])
    assert model.ring_frequency(p, band, p.dac_levels_v[dac_code]) == pytest.approx(600e6, abs=step_hz / 2)

    bandwidths = [model.crossover(p, band, p.dac_levels_v[dac_code], icp)[0] for icp in p.icp_per_code_a]
    assert icp_code == int(np.argmin(np.abs(np.array(bandwidths) - model.BANDWIDTH_TARGET_HZ)))


def test_calibrate_falling_bands(loop):
    p = replace(loop, n=12, tuning_hz=linear_table(820e6, -60e6, 400e6, DAC_MID_V))
    band, dac_code, _ = model.calibrate(p)
    assert band == 3
    assert dac_code < 32


def test_calibrate_clamps_at_top(loop):
    p = replace(loop, n=16, tuning_hz=linear_table(300e6, 10e6, 100e6, DAC_MID_V))
    with pytest.raises(model.CalibrationError) as failure:
        model.calibrate(p)
    assert (failure.value.band, failure.value.dac_code) == (7, 63)


def test_calibrate_clamps_at_bottom(loop):
    p = replace(loop, n=8, tuning_hz=linear_table(900e6, 10e6, 100e6, DAC_MID_V))
    with pytest.raises(model.CalibrationError) as failure:
        model.calibrate(p)
    assert (failure.value.band, failure.value.dac_code) == (0, 0)


# measured pump characteristic and wake

def ideal_table(p, extra_c=0.0, offsets=np.linspace(-50e-12, 50e-12, 11)):
    up, down = p.pump_up_a, p.pump_down_a
    charge = [up * (p.pfd_reset_s + max(e, 0)) - down * (p.pfd_reset_s + max(-e, 0)) + extra_c for e in offsets]
    return tuple(offsets), tuple(charge)


def test_charge_table_sets_the_static_offset(loop):
    offsets, charge = ideal_table(loop, extra_c=2e-15)
    p = replace(loop, charge_offsets_s=offsets, charge_c=charge)
    ref, fb, _ = model.simulate(p, 0, 1.05, 45e-6, 0.0, 300)
    assert np.mean(phase_errors(ref, fb)[-40:]) == pytest.approx(-2e-15 / 45e-6, abs=2e-12)


def test_charge_table_counts_the_leakage_once(loop):
    p = replace(loop, pump_leakage_a=100e-9)
    offsets, charge = ideal_table(p)
    p = replace(p, charge_offsets_s=offsets, charge_c=charge)
    ref, fb, _ = model.simulate(p, 0, 1.05, 45e-6, 0.0, 300)
    expected = -p.pump_leakage_a * p.t_ref_s / 45e-6
    assert np.mean(phase_errors(ref, fb)[-40:]) == pytest.approx(expected, abs=2e-12)


def test_charge_table_taken_at_another_pump_current(loop):
    # the table's own pulses are ideal at 30 uA, so the loop at 45 uA locks without offset
    table = replace(loop, pump_up_a=30e-6, pump_down_a=30e-6)
    offsets, charge = ideal_table(table)
    p = replace(loop, charge_offsets_s=offsets, charge_c=charge, charge_up_a=30e-6, charge_down_a=30e-6)
    ref, fb, _ = model.simulate(p, 0, 1.05, 45e-6, 0.0, 300)
    assert np.mean(phase_errors(ref, fb)[-40:]) == pytest.approx(0.0, abs=2e-12)


def test_table_length_mismatch_fails():
    with pytest.raises(ValueError):
        model.LoopParameters(tuning_vctrl_v=VCTRL_POINTS, tuning_hz=linear_table(800e6, 0.0, 1.2e9),
                             charge_offsets_s=(-1e-11, 0.0, 1e-11), charge_c=(0.0, 0.0))
    with pytest.raises(ValueError):
        model.LoopParameters(tuning_vctrl_v=VCTRL_POINTS, tuning_hz=linear_table(800e6, 0.0, 1.2e9),
                             wake_vreg_time_s=(1e-9, 0.5e-9), wake_vreg_excess_v=(0.0, 0.0))


def test_wake_release_follows_the_mode(loop):
    bypass, resonant = replace(loop, n=10), replace(loop, n=16)
    assert model.wake_close_s(bypass) == pytest.approx((3 + 11) * 20e-9)
    assert model.wake_close_s(resonant) == pytest.approx((3 + 11 + 1) * 20e-9)
    assert model.wake_close_s(replace(resonant, wake_delay_s=60e-9)) == model.wake_close_s(resonant)
    assert max(model.wake_close_s(bypass), model.wake_close_s(resonant)) <= 300e-9


def test_release_before_the_enable_is_refused(loop):
    band, dac_code, icp_code = model.calibrate(loop)
    with pytest.raises(ValueError):
        model.relock_time(loop, band, dac_code, loop.icp_per_code_a[icp_code], 0.5e-9, start_delay_s=40e-9)


def test_vreg_excess_at_close_slows_the_relock(loop):
    band, dac_code, icp_code = model.calibrate(loop)
    icp = loop.icp_per_code_a[icp_code]
    plain = replace(loop, wake_delay_s=100e-9)
    times = tuple(np.arange(0.0, 400e-9, 2e-9))
    excess = tuple(0.05 * math.exp(-t / 60e-9) for t in times)
    high = replace(plain, wake_vreg_time_s=times, wake_vreg_excess_v=excess)
    assert model.relock_time(high, band, dac_code, icp, 0.5e-9) > model.relock_time(plain, band, dac_code, icp, 0.5e-9)


def test_edge_shift_after_close_applies_in_resonant_mode_only(loop):
    shift = replace(loop, close_shift_time_s=(0.0, 1e-6), close_shift_s=(50e-12, 50e-12))
    resonant = replace(shift, n=16)
    bypass = replace(shift, n=8)
    ref, fb, _ = model.simulate(resonant, 0, 1.05, 45e-6, 0.0, 3, wake_at_s=0.0)
    ref_plain, fb_plain, _ = model.simulate(replace(loop, n=16), 0, 1.05, 45e-6, 0.0, 3, wake_at_s=0.0)
    assert fb[0] - fb_plain[0] == pytest.approx(50e-12, abs=1e-13)
    ref, fb, _ = model.simulate(bypass, 0, 1.05, 45e-6, 0.0, 3, wake_at_s=0.0)
    ref_plain, fb_plain, _ = model.simulate(replace(loop, n=8), 0, 1.05, 45e-6, 0.0, 3, wake_at_s=0.0)
    assert fb[0] == pytest.approx(fb_plain[0], abs=1e-15)


def test_closed_loop_bandwidth_beyond_crossover_with_peaking(loop):
    bandwidth, _ = model.crossover(loop, 0, 1.05, 45e-6)
    closed, peaking = model.closed_loop_response(loop, 0, 1.05, 45e-6)
    assert 1.1 * bandwidth < closed < 2.5 * bandwidth
    assert 0.3 < peaking < 3

    # less phase margin, more peaking
    _, more = model.closed_loop_response(replace(loop, latency_s=20e-9), 0, 1.05, 45e-6)
    assert more > peaking + 0.5


# acquisition: long pulses and the dac's bleed

def test_first_reference_is_where_simulate_puts_it(loop):
    ref, _, _ = model.simulate(loop, 0, 1.05, 45e-6, 1e-9, 3)
    assert ref[0] == pytest.approx(model.first_reference_s(loop, 1e-9))


def test_weak_long_pulses_slow_the_acquisition(loop):
    up, down = model._pump_currents(loop, 45e-6)
    offsets = (-2e-9, -5e-11, 0.0, 5e-11, 2e-9)
    full = [model._ideal(loop, up, down, offset) for offset in offsets]
    weak = [charge * (0.9 if abs(offset) > 1e-10 else 1.0) for offset, charge in zip(offsets, full)]
    errors = []
    for charge in (full, weak):
        p = replace(loop, charge_offsets_s=offsets, charge_c=tuple(charge), charge_up_a=up, charge_down_a=down)
        ref, fb, _ = model.simulate(p, 0, 1.05, 45e-6, 1.9e-9, 4)
        errors.append(phase_errors(ref, fb))
    assert errors[0][2] < errors[1][2]


def test_bleed_raises_c1_from_the_switch_off(loop):
    p = replace(loop, bleed_time_s=(1e-9, 1e-6), bleed_a=(1e-6, 1e-6))
    # a pump of 1 pA leaves the loop open
    ref, _, quiet = model.simulate(p, 0, 1.05, 1e-12, 0.0, 3)
    _, _, bled = model.simulate(p, 0, 1.05, 1e-12, 0.0, 3, dac_off_at_s=0.0)

    # vctrl follows C1 through R, about R C2 behind
    assert bled[2] - quiet[2] == pytest.approx(1e-6 * (ref[2] - p.r_ohm * p.c2_f) / (p.c1_f + p.c2_f), rel=0.02)


def test_bleed_needs_its_switch_off_time(loop):
    p = replace(loop, bleed_time_s=(1e-9, 1e-6), bleed_a=(1e-6, 1e-6))
    _, _, quiet = model.simulate(replace(p, bleed_time_s=(), bleed_a=()), 0, 1.05, 45e-6, 0.0, 3)
    _, _, unused = model.simulate(p, 0, 1.05, 45e-6, 0.0, 3)
    assert np.allclose(quiet, unused)


def test_bleed_table_length_mismatch_fails(loop):
    with pytest.raises(ValueError):
        replace(loop, bleed_time_s=(1e-9, 1e-6), bleed_a=(1e-6,))


# fast lock

def test_fast_code_triples_the_pump_current_up_to_the_top_code():
    current = lambda code: 7.5e-6 * (2 + code)
    for code in range(4):
        assert current(model.fast_code(code)) == pytest.approx(3 * current(code))
    assert [model.fast_code(code) for code in (4, 8, 15)] == [15, 15, 15]


def test_fast_resistance_must_lie_below_r(loop):
    with pytest.raises(ValueError, match="fast_r_ohm"):
        replace(loop, fast_r_ohm=loop.r_ohm)
    with pytest.raises(ValueError, match="fast-lock resistance"):
        model.fast_lock(loop, loop, 3)


def fast_loop(loop):
    return replace(loop, fast_r_ohm=loop.r_ohm / math.sqrt(3))


def test_fast_lock_keeps_the_margin_and_raises_the_bandwidth(loop):
    p = fast_loop(loop)
    band, _, icp_code = model.calibrate(p)
    fast = model.fast_lock(p, p, icp_code)
    assert fast.p.r_ohm == p.fast_r_ohm and fast.until_edge == model.FAST_CYCLES - 1
    normal_hz, normal_deg = model.crossover(p, band, 1.05, p.icp_per_code_a[icp_code])
    fast_hz, fast_deg = model.crossover(fast.p, band, 1.05, fast.icp_a)
    ratio = fast.icp_a / p.icp_per_code_a[icp_code]
    assert fast_hz / normal_hz == pytest.approx(math.sqrt(ratio), rel=0.15)
    assert fast_deg > 45 and abs(fast_deg - normal_deg) < 15


def test_fast_lock_shortens_a_relock_held_back_by_the_bleed(loop):
    # a bleed into C1 like the dac's, 1.5 uA falling to 20 nA over 3 us
    times = tuple(np.geomspace(20e-9, 3e-6, 12))
    p = replace(fast_loop(loop), bleed_time_s=times, bleed_a=tuple(1.5e-6 * (20e-9 / t) ** 0.9 for t in times))
    band, dac_code, icp_code = model.calibrate(p)
    icp = p.icp_per_code_a[icp_code]
    normal = model.relock_time(p, band, dac_code, icp, 2e-9)
    fast = model.relock_time(p, band, dac_code, icp, 2e-9, fast=model.fast_lock(p, p, icp_code))
    assert fast < 0.85 * normal


def test_fast_lock_ended_at_once_is_the_normal_loop(loop):
    p = fast_loop(loop)
    fast = replace(model.fast_lock(p, p, 2), until_edge=0)
    plain = model.simulate(p, 0, 1.05, 45e-6, 1e-9, 40)
    ended = model.simulate(p, 0, 1.05, 45e-6, 1e-9, 40, fast=fast)
    for a, b in zip(plain, ended):
        assert np.allclose(a, b, atol=1e-15)


def switched_loop(loop, open_vctrl=(20e-15, 20e-15), open_c1=(-20e-15, -20e-15), close_vctrl=(0.0, 0.0),
                  close_c1=(0.0, 0.0), levels=(0.9, 1.2)):
    return replace(fast_loop(loop), fast_switch_levels_v=levels, fast_open_vctrl_c=open_vctrl, fast_open_c1_c=open_c1,
                   fast_close_vctrl_c=close_vctrl, fast_close_c1_c=close_c1)


def test_switch_charge_enters_both_nodes_at_the_switch_back(loop):
    p = switched_loop(loop, open_vctrl=(20e-15, 20e-15), open_c1=(5e-15, 5e-15))
    fast = model.fast_lock(p, p, 2, cycles=6)
    _, _, quiet = model.simulate(fast_loop(loop), 0, 1.05, 1e-12, 0.0, 10, fast=fast)
    _, _, kicked = model.simulate(p, 0, 1.05, 1e-12, 0.0, 10, fast=fast)
    moved = kicked - quiet
    assert np.allclose(moved[: fast.until_edge], 0.0, atol=1e-12)
    assert moved[fast.until_edge] == pytest.approx(20e-15 / p.c2_f, rel=1e-6)
    assert moved[-1] == pytest.approx(25e-15 / (p.c1_f + p.c2_f), rel=0.05)


def test_switch_charge_enters_both_nodes_at_the_release(loop):
    p = switched_loop(loop, close_vctrl=(10e-15, 10e-15), close_c1=(-10e-15, -10e-15))
    fast = model.fast_lock(p, p, 2)
    _, _, quiet = model.simulate(fast_loop(loop), 0, 1.05, 1e-12, 0.0, 4, fast=fast)
    _, _, kicked = model.simulate(p, 0, 1.05, 1e-12, 0.0, 4, fast=fast)

    # nothing pumps before the first ref edge, so vctrl relaxes with the fast R alone
    tau = p.fast_r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    first = model.first_reference_s(p, 0.0)
    assert kicked[0] - quiet[0] == pytest.approx(10e-15 / p.c2_f * math.exp(-first / tau), rel=1e-3)


def test_charge_on_c2_steps_vctrl_and_relaxes_into_c1(loop):
    p = switched_loop(loop, open_vctrl=(20e-15, 20e-15), open_c1=(0.0, 0.0))
    c1_step, vctrl_step = model.switched(p, True, 1.05)
    assert c1_step == 0.0 and vctrl_step == pytest.approx(20e-15 / p.c2_f)
    tau = p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    state = [1.05 + c1_step, 1.05 + vctrl_step, p.regulator_gain_v_per_v * 1.05]
    final = 1.05 + 20e-15 / (p.c1_f + p.c2_f)
    row = model.filter_transition(p, tau)
    after = [r[0] * state[0] + r[1] * state[1] + r[2] * state[2] for r in row]
    assert after[1] - final == pytest.approx((state[1] - final) * math.exp(-1), rel=1e-6)


def test_switch_kick_follows_the_vctrl_area(loop):
    p = switched_loop(loop, open_vctrl=(20e-15, 20e-15), open_c1=(-20e-15, -20e-15))
    kick = model.switch_kick(p, 0, 1.05, True)

    # no net charge: vreg's area is vctrl's step times the filter's time constant through the regulator gain
    tau = p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    area = 20e-15 / p.c2_f * tau
    expected = -model.kvco(p, 0, 1.05) * area / model.ring_frequency(p, 0, 1.05)
    assert kick == pytest.approx(expected, rel=0.01)
    assert kick < 0


def test_switch_kick_settles_with_a_filter_much_faster_than_the_regulator(loop):
    # R of 55 Ohm puts the filter's time constant some sixty times below the regulator's
    p = replace(switched_loop(loop, open_vctrl=(20e-15, 20e-15), open_c1=(-20e-15, -20e-15)), r_ohm=55.0,
                fast_r_ohm=55.0 / math.sqrt(3))
    tau = p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    assert p.regulator_tau_s > 30 * tau
    kick = model.switch_kick(p, 0, 1.05, True)
    expected = -model.kvco(p, 0, 1.05) * 20e-15 / p.c2_f * tau / model.ring_frequency(p, 0, 1.05)
    assert kick == pytest.approx(expected, rel=0.01)


def test_switch_kick_after_a_closing_takes_the_fast_resistance(loop):
    p = switched_loop(loop, close_vctrl=(20e-15, 20e-15), close_c1=(-20e-15, -20e-15))
    assert model.switch_kick(p, 0, 1.05, False) == pytest.approx(model.switch_kick(
        replace(p, r_ohm=p.fast_r_ohm, fast_r_ohm=0.0, fast_open_vctrl_c=p.fast_close_vctrl_c, fast_open_c1_c=p.fast_close_c1_c),
        0, 1.05, True), rel=1e-6)


def test_switch_charge_is_interpolated_and_held_at_the_ends(loop):
    p = switched_loop(loop, open_vctrl=(10e-15, 30e-15), open_c1=(-10e-15, -30e-15), close_vctrl=(1e-15, 3e-15),
                      close_c1=(2e-15, 4e-15))
    assert model.switch_charges(p, True, 1.05) == pytest.approx((-20e-15, 20e-15))
    assert model.switch_charges(p, False, 1.0) == pytest.approx((2e-15 + 2e-15 / 3, 1e-15 + 2e-15 / 3))
    assert model.switch_charges(p, True, 0.5) == pytest.approx((-10e-15, 10e-15))
    assert model.switch_charges(p, True, 1.5) == pytest.approx((-30e-15, 30e-15))
    assert model.switched(fast_loop(loop), True, 1.05) == (0.0, 0.0)


@pytest.mark.parametrize("change, message", [
    (dict(fast_switch_levels_v=(1.2, 0.9)), "must rise"),
    (dict(fast_switch_levels_v=(0.9, 0.9)), "must rise"),
    (dict(fast_open_c1_c=(0.0,)), "fast_open_c1_c holds 1"),
    (dict(fast_close_vctrl_c=(0.0, 0.0, 0.0)), "fast_close_vctrl_c holds 3"),
    (dict(fast_open_vctrl_c=(0.0, math.nan)), "not finite"),
])
def test_switch_tables_are_validated(loop, change, message):
    with pytest.raises(ValueError, match=message):
        replace(switched_loop(loop), **change)