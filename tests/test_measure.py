import numpy as np
import pytest

from dorac.measure import (
    crossings,
    duty,
    frequency,
    indexed_errors,
    largest_difference,
    mean_power,
    period,
    phase_errors,
    pp_time_error,
    mean_period,
    ripple_jitter,
    settled_error,
    spur_dbc,
    time_error_difference,
    window_mean,
)

F_CLOCK = 587e6
F_REF = 50e6
T_REF = 1 / F_REF


def jittered_grid(start, stop, points, seed=1):
    """time grid with steps spread over 0.2 to 1.8 times the mean step, as ngspice gives"""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    steps *= (stop - start) / steps.sum()
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def clock(t, duty_cycle, f=F_CLOCK, delay=0.0):
    """1.8 V clock with tanh edges whose crossings of 0.9 V give exactly this duty cycle"""
    level = np.cos(np.pi * duty_cycle)
    return 0.9 + 0.9 * np.tanh(20 * (np.sin(2 * np.pi * f * (t - delay)) - level))


def pulses(t, height, width, edge, period_s, delay):
    """trapezoid pulse train starting at delay, width taken at half height"""
    phase = np.mod(t - delay, period_s)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((width + edge - phase) / edge, 0, 1)
    return height * np.minimum(rise, fall)


def pulse_grid(stop, period_s, corners, points, seed=2):
    """jittered grid that also holds every pulse corner, as ngspice breakpoints do"""
    grid = jittered_grid(0.0, stop, points, seed)
    starts = np.arange(0.0, stop, period_s)
    extra = (starts[:, None] + np.asarray(corners)[None, :]).ravel()
    return np.unique(np.concatenate((grid, extra[extra < stop])))


# crossings

def test_crossings_of_sine_rise_and_fall():
    t = jittered_grid(0.1e-9, 20e-9, 4000)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_CLOCK * t)
    cycle = 1 / F_CLOCK

    rises = crossings(t, v, 0.9)
    expected = np.arange(1, len(rises) + 1) * cycle
    assert len(rises) == 11
    assert np.max(np.abs(rises - expected)) < 1e-4 * cycle

    falls = crossings(t, v, 0.9, edge="fall")
    expected = (np.arange(len(falls)) + 0.5) * cycle
    assert len(falls) == 12
    assert np.max(np.abs(falls - expected)) < 1e-4 * cycle

    both = crossings(t, v, 0.9, edge="both")
    assert np.array_equal(both, np.sort(np.concatenate((rises, falls))))


def test_crossings_of_waveform_threshold():
    t = jittered_grid(0.1e-9, 20e-9, 4000)
    rail = 1.8 + 0.15 * np.sin(2 * np.pi * 80e6 * t + 0.4)
    v = rail * (0.5 + 0.5 * np.sin(2 * np.pi * F_CLOCK * t))
    cycle = 1 / F_CLOCK

    rises = crossings(t, v, rail / 2)
    expected = np.arange(1, len(rises) + 1) * cycle
    assert np.max(np.abs(rises - expected)) < 1e-4 * cycle

    # a fixed 0.9 V threshold moves the crossings with the rail
    fixed = crossings(t, v, 0.9)
    assert np.max(np.abs(fixed - expected)) > 1e-2 * cycle


def test_crossings_sample_on_threshold_counted_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert np.allclose(crossings(t, v, 0.9), [1.0])
    assert np.allclose(crossings(t, v, 0.9, edge="fall"), [3.0])


def test_crossings_none_found_is_empty():
    t = np.linspace(0, 1e-9, 50)
    assert len(crossings(t, np.full_like(t, 0.2), 0.9)) == 0


def test_crossings_unknown_edge():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError):
        crossings(t, t, 0.5e-9, edge="up")


# period, frequency, duty

@pytest.mark.parametrize("duty_cycle", [0.3, 0.5, 0.62])
def test_period_frequency_duty(duty_cycle):
    t = jittered_grid(0.0, 30.3e-9, 20000)
    v = clock(t, duty_cycle, delay=0.37e-9)
    assert period(t, v, 0.9) == pytest.approx(1 / F_CLOCK, rel=1e-5)
    assert frequency(t, v, 0.9) == pytest.approx(F_CLOCK, rel=1e-5)
    assert duty(t, v, 0.9) == pytest.approx(duty_cycle, abs=1e-3)


def test_duty_with_waveform_threshold():
    t = jittered_grid(0.0, 30.3e-9, 20000)
    rail = 1.8 + 0.1 * np.sin(2 * np.pi * 80e6 * t)
    v = rail / 1.8 * clock(t, 0.3)
    assert duty(t, v, rail / 2) == pytest.approx(0.3, abs=1e-3)


def test_too_few_cycles():
    t = jittered_grid(0.0, 1.5e-9, 500)
    v = clock(t, 0.5, delay=0.3e-9)
    assert len(crossings(t, v, 0.9)) == 1
    with pytest.raises(ValueError):
        period(t, v, 0.9)
    with pytest.raises(ValueError):
        frequency(t, v, 0.9)
    with pytest.raises(ValueError):
        duty(t, v, 0.9)

    t = jittered_grid(0.0, 2.5e-9, 800)
    v = clock(t, 0.5, delay=0.3e-9)
    assert len(crossings(t, v, 0.9)) == 2
    with pytest.raises(ValueError):
        pp_time_error(t, v, 0.9)
    flat = np.full_like(t, 1.8)
    with pytest.raises(ValueError):
        duty(t, flat, 0.9)


# phase errors

def reference_edges(count=60):
    return 3e-9 + np.arange(count) * T_REF


@pytest.mark.parametrize("offset", [30e-12, -30e-12, 4e-9, -7e-9])
def test_phase_errors_sign(offset):
    ref = reference_edges()
    errors = phase_errors(ref, ref + offset)
    assert len(errors) == len(ref)
    assert np.allclose(errors, offset, rtol=0, atol=1e-15)


def test_phase_errors_nearest_edge_wraps():
    ref = reference_edges()
    errors = phase_errors(ref, ref + 0.6 * T_REF)
    assert len(errors) == len(ref) - 1
    assert np.allclose(errors, -0.4 * T_REF, rtol=0, atol=1e-15)


def test_phase_errors_skip_unpaired():
    ref = reference_edges(20)
    fb = ref[5:15] + 50e-12
    errors = phase_errors(ref, fb)
    assert len(errors) == 10
    assert np.allclose(errors, 50e-12, rtol=0, atol=1e-15)


def test_phase_errors_none_paired():
    ref = reference_edges(10)
    with pytest.raises(ValueError):
        phase_errors(ref, ref[-1] + np.array([5, 6]) * T_REF)


def settling(tail):
    ref = reference_edges(30)
    error = np.concatenate((np.full(len(ref) - len(tail), 2e-9), tail))
    return ref, ref + error


@pytest.mark.parametrize(
    "tail, worst",
    [
        ([-80e-12, 10e-12, 20e-12, -5e-12, 15e-12], 80e-12),
        ([15e-12, -5e-12, 20e-12, 10e-12, -80e-12], 80e-12),
        ([10e-12, 60e-12, -20e-12, 5e-12, 1e-12], 60e-12),
        ([10e-12, -20e-12, 5e-12, 1e-12, 70e-12], 70e-12),
    ],
)
def test_settled_error_picks_worst(tail, worst):
    ref, fb = settling(np.array(tail))
    assert settled_error(ref, fb, 5) == pytest.approx(worst, rel=0, abs=1e-15)
    assert settled_error(ref, fb, 6) == pytest.approx(2e-9, rel=0, abs=1e-15)


def test_settled_error_refuses():
    ref, fb = settling(np.full(5, 10e-12))
    for last in (0, -3, 2.5, True, None, len(ref) + 1):
        with pytest.raises(ValueError):
            settled_error(ref, fb, last)
    with pytest.raises(ValueError):
        settled_error(ref, fb[:-1], 5)


# pairing by reference-edge index

@pytest.mark.parametrize("offset", [-300e-12, 45e-12])
def test_indexed_errors_keep_every_edge_in_order(offset):
    ref = reference_edges(10)
    error = offset * 0.8 ** np.arange(10)
    errors = indexed_errors(ref, ref + error)
    assert np.allclose(errors, error, rtol=0, atol=1e-15)


def test_indexed_errors_ignore_extra_fb_edges_far_from_ref():
    ref = reference_edges(10)
    fb = np.sort(np.concatenate((ref + 20e-12, [ref[0] - 0.7 * T_REF])))
    assert np.allclose(indexed_errors(ref, fb), 20e-12, rtol=0, atol=1e-15)


def test_indexed_errors_fail_on_a_slipped_cycle():
    # one fb edge missing in the middle: pairing by order would shift every later error by a period
    ref = reference_edges(10)
    fb = np.delete(ref + 30e-12, 4)
    with pytest.raises(ValueError, match=r"\[4\]"):
        indexed_errors(ref, fb)


def test_indexed_errors_fail_on_a_shared_fb_edge():
    ref = np.array([0.0, 0.4, 1.0, 2.0, 3.0]) * T_REF
    fb = np.array([0.2, 1.0, 2.0, 3.0]) * T_REF
    with pytest.raises(ValueError):
        indexed_errors(ref, fb)


@pytest.mark.parametrize("predicted, measured, worst", [
    ([-300e-12, -200e-12, -100e-12], [-300e-12, -260e-12, -90e-12], 0.2),
    ([-300e-12, -260e-12, -90e-12], [-300e-12, -200e-12, -100e-12], 0.2),
    ([-300e-12, -200e-12, -130e-12], [-300e-12, -210e-12, -100e-12], 0.1),
])
def test_largest_difference_picks_worst_in_either_order(predicted, measured, worst):
    assert largest_difference(predicted, measured, 300e-12) == pytest.approx(worst, rel=1e-9)
    assert largest_difference(predicted, measured, -300e-12) == pytest.approx(worst, rel=1e-9)


def test_largest_difference_refuses():
    good = [1e-12, 2e-12]
    for bad in (None, [], [1e-12], [np.nan, 1e-12], "ab"):
        with pytest.raises(ValueError):
            largest_difference(bad, good, 1e-12)
        with pytest.raises(ValueError):
            largest_difference(good, bad, 1e-12)
    for scale in (0.0, None, np.nan, [1e-12]):
        with pytest.raises(ValueError):
            largest_difference(good, good, scale)


# deterministic jitter

def edges_to_waveform(edges, points_per_cycle=200, seed=3):
    """sine whose phase passes through a whole cycle at each given edge"""
    t = jittered_grid(edges[0] - 0.3e-9, edges[-1] + 0.3e-9, points_per_cycle * len(edges), seed)
    index = np.arange(len(edges))
    slope = (len(edges) - 1) / (edges[-1] - edges[0])
    cycles = np.interp(t, edges, index, left=np.nan, right=np.nan)
    cycles = np.where(t < edges[0], (t - edges[0]) * slope, cycles)
    cycles = np.where(t > edges[-1], len(edges) - 1 + (t - edges[-1]) * slope, cycles)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * cycles)


def test_pp_time_error_known():
    count = 81
    index = np.arange(count)
    amplitude = 20e-12
    time_error = amplitude * np.cos(2 * np.pi * (index - (count - 1) / 2) / 8)
    edges = 2e-9 + index * 1.25e-9 + time_error
    t, v = edges_to_waveform(edges)
    assert pp_time_error(t, v, 0.9) == pytest.approx(2 * amplitude, abs=0.5e-12)


def test_pp_time_error_random_edges_against_polyfit():
    index = np.arange(50)
    time_error = np.random.default_rng(4).uniform(-10e-12, 10e-12, len(index))
    edges = 1e-9 + index * 1.4e-9 + time_error
    t, v = edges_to_waveform(edges)
    line = np.polyval(np.polyfit(index, time_error, 1), index)
    expected = np.ptp(time_error - line)
    assert pp_time_error(t, v, 0.9) == pytest.approx(expected, abs=0.3e-12)


def test_pp_time_error_clean_clock():
    t = jittered_grid(0.0, 60e-9, 40000)
    v = clock(t, 0.5, f=800e6)
    assert pp_time_error(t, v, 0.9) < 0.05e-12


def test_pp_time_error_with_waveform_threshold():
    count = 41
    index = np.arange(count)
    time_error = 5e-12 * (-1.0) ** index
    edges = 1e-9 + index * 1.25e-9 + time_error
    t, v = edges_to_waveform(edges)
    rail = 1.8 + 0.05 * np.sign(np.sin(2 * np.pi * 80e6 * t))
    assert pp_time_error(t, v * rail / 1.8, rail / 2) == pytest.approx(10e-12, abs=0.5e-12)


def rippled_grid(amplitude, count=80, f_grid=800e6, f_ripple=80e6, seed=3, middle=39.5):
    """grid on a rail with a square ripple; its rising edges move by +-amplitude with the ripple"""
    index = np.arange(count)
    edges = 2e-9 + index / f_grid

    # even about the middle edge, so the fitted mean period is the true one
    time_error = amplitude * np.sign(np.cos(2 * np.pi * f_ripple / f_grid * (index - middle)))
    t, v = edges_to_waveform(edges + time_error, seed=seed)
    rail = 1.8 + 0.025 * np.sign(np.sin(2 * np.pi * f_ripple * t + 0.3))
    return t, v * rail / 1.8, rail, edges


@pytest.mark.parametrize("amplitude", [2e-12, 4e-12])
def test_ripple_jitter_known(amplitude):
    t, v, rail, edges = rippled_grid(amplitude)
    assert ripple_jitter(t, v, rail, edges[0] - 0.2e-9, edges[-1] + 0.2e-9) == pytest.approx(2 * amplitude,
                                                                                            abs=0.2e-12)


def test_ripple_jitter_removes_the_mean_period():
    t, v, rail, edges = rippled_grid(3e-12, f_grid=805e6)
    assert ripple_jitter(t, v, rail, edges[0] - 0.2e-9, edges[-1] + 0.2e-9) == pytest.approx(6e-12, abs=0.2e-12)


def test_ripple_jitter_uses_the_window_only():
    t, v, rail, edges = rippled_grid(3e-12, count=100)
    v = np.where((t > edges[90]) & (t < edges[91]), 0.0, v)
    assert ripple_jitter(t, v, rail, edges[0] - 0.2e-9, edges[79] + 0.2e-9) == pytest.approx(6e-12, abs=0.2e-12)


def test_ripple_jitter_refuses():
    t, v, rail, edges = rippled_grid(3e-12)
    start, stop = edges[0] - 0.2e-9, edges[-1]
    for args in [
        (t, v, rail, stop, start),
        (t, v, rail, start, t[-1] + 1e-9),
        (t, v, rail, t[0] - 1e-9, stop),
        (t, v, rail[:-1], start, stop),
        (t, v, None, start, stop),
        (t, v, rail, None, stop),
        (t, v, rail, start, start + 1e-12),
        (t[::-1], v, rail, start, stop),
        (t, np.full(len(t), 0.5), rail, start, stop),
    ]:
        with pytest.raises(ValueError):
            ripple_jitter(*args)


# reference spur

def closed_form_dbc(amplitude, kvco):
    return 20 * np.log10(kvco * amplitude / (2 * F_REF))


@pytest.mark.parametrize("amplitude", [1e-3, 10e-6])
def test_spur_of_sine_ripple_with_drift(amplitude):
    kvco = 1.2e9
    t = jittered_grid(0.0, 7.3 * T_REF, 7000)
    ripple = (
        0.95
        + 1e3 * t
        + amplitude * np.cos(2 * np.pi * F_REF * t + 0.7)
        + 3 * amplitude * np.sin(4 * np.pi * F_REF * t)
    )
    assert spur_dbc(t, ripple, F_REF, kvco) == pytest.approx(closed_form_dbc(amplitude, kvco), abs=0.1)


def test_spur_of_pump_pulses():
    height, width, edge = 5e-3, 200e-12, 20e-12
    corners = 2e-9 + np.array([0, edge, width, width + edge])
    t = pulse_grid(2.4 * T_REF, T_REF, corners, 5000)
    ripple = 1.1 - 2e3 * t + pulses(t, height, width, edge, T_REF, 2e-9)
    amplitude = 2 * height / np.pi * np.sin(np.pi * width / T_REF) * np.sinc(edge / T_REF)
    kvco = 900e6
    assert spur_dbc(t, ripple, F_REF, kvco) == pytest.approx(closed_form_dbc(amplitude, kvco), abs=0.1)


def test_spur_refuses():
    t = jittered_grid(0.0, 3 * T_REF, 3000)
    ripple = 1.0 + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    short = t < 1.9 * T_REF
    with pytest.raises(ValueError):
        spur_dbc(t[short], ripple[short], F_REF, 1e9)
    with pytest.raises(ValueError):
        spur_dbc(t, ripple, 0.0, 1e9)
    with pytest.raises(ValueError):
        spur_dbc(t, ripple, F_REF, 0.0)
    with pytest.raises(ValueError):
        spur_dbc(t, ripple, np.nan, 1e9)
    coarse = np.linspace(0, 3 * T_REF, 31)
    with pytest.raises(ValueError):
        spur_dbc(coarse, 1.0 + 1e-3 * np.sin(2 * np.pi * F_REF * coarse), F_REF, 1e9)


# power

def test_mean_power_of_pulsed_current():
    height, width, edge = 10e-3, 2e-9, 0.1e-9
    corners = 1e-9 + np.array([0, edge, width, width + edge])

    # samples crowd into the pulses, as they do around switching edges
    sparse = jittered_grid(0.0, 5 * T_REF, 500)
    dense = np.concatenate([np.linspace(start + 0.9e-9, start + 3.1e-9, 400) for start in np.arange(5) * T_REF])
    t = np.unique(np.concatenate((sparse, dense, pulse_grid(5 * T_REF, T_REF, corners, 10))))
    current = 1e-3 + pulses(t, height, width, edge, T_REF, 1e-9)
    expected = 1.8 * (1e-3 + height * width / T_REF)
    assert np.mean(current * 1.8) > 3 * expected
    assert mean_power(t, current, 1.8) == pytest.approx(expected, rel=1e-6)


def test_mean_power_of_varying_rail():
    t = jittered_grid(0.0, 4 * T_REF, 3000)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    voltage = 1.8 + 0.1 * np.sin(2 * np.pi * F_REF * t)
    expected = 1.8 * 2e-3 + 0.5 * 1e-3 * 0.1
    assert mean_power(t, current, voltage) == pytest.approx(expected, rel=1e-4)
    assert mean_power(t, -current, voltage) == pytest.approx(-expected, rel=1e-4)


# garbled input

def waveform_calls():
    t = jittered_grid(0.0, 10e-9, 2000)
    v = clock(t, 0.5)
    return t, v, [
        lambda t, v: crossings(t, v, 0.9),
        lambda t, v: period(t, v, 0.9),
        lambda t, v: frequency(t, v, 0.9),
        lambda t, v: duty(t, v, 0.9),
        lambda t, v: pp_time_error(t, v, 0.9),
        lambda t, v: spur_dbc(t, v, 1e9, 1e9),
        lambda t, v: mean_power(t, v, 1.8),
    ]


def garbled(t, v):
    nan = v.copy()
    nan[len(v) // 2] = np.nan
    infinite = t.copy()
    infinite[-1] = np.inf
    backwards = t.copy()
    backwards[10], backwards[11] = backwards[11], backwards[10]
    return [
        (None, v),
        (t, None),
        ([], []),
        (t, v[:-1]),
        (t[:-1], v),
        (t, nan),
        (infinite, v),
        (backwards, v),
        (t[:1], v[:1]),
        (np.stack((t, t)), np.stack((v, v))),
        (t, ["high"] * len(t)),
        (np.zeros(len(t)), v),
    ]


def test_garbled_waveforms_raise():
    t, v, calls = waveform_calls()
    for call in calls:
        call(t, v)
        for bad_t, bad_v in garbled(t, v):
            with pytest.raises(ValueError):
                call(bad_t, bad_v)


def test_garbled_threshold_and_voltage_raise():
    t, v, _ = waveform_calls()
    for threshold in (None, np.nan, [], np.full(len(t) - 1, 0.9), np.full((2, len(t)), 0.9), "half"):
        with pytest.raises(ValueError):
            crossings(t, v, threshold)
        with pytest.raises(ValueError):
            pp_time_error(t, v, threshold)
        with pytest.raises(ValueError):
            mean_power(t, v, threshold)


def test_garbled_edges_raise():
    ref = reference_edges(10)
    fb = ref + 20e-12
    unsorted = ref.copy()
    unsorted[[2, 3]] = unsorted[[3, 2]]
    nan = ref.copy()
    nan[4] = np.nan
    for bad_ref, bad_fb in [
        (None, fb),
        (ref, None),
        ([], fb),
        (ref, []),
        (ref[:1], fb),
        (unsorted, fb),
        (ref, unsorted + 20e-12),
        (nan, fb),
        (np.stack((ref, ref)), fb),
        (np.concatenate((ref, ref[-1:])), fb),
    ]:
        with pytest.raises(ValueError):
            phase_errors(bad_ref, bad_fb)
        with pytest.raises(ValueError):
            settled_error(bad_ref, bad_fb, 3)


def split_edges(count=80, f_grid=800e6, drift=0.0):
    index = np.arange(count)
    return 2e-9 + index / f_grid + drift * index


@pytest.mark.parametrize("amplitude", [1e-12, 3e-12])
def test_time_error_difference_known(amplitude):
    control = split_edges(drift=0.4e-12)
    square = np.sign(np.cos(2 * np.pi * 80e6 / 800e6 * (np.arange(80) - 39.5)))
    edges = control + 7e-12 + amplitude * square
    assert time_error_difference(edges, control) == pytest.approx(2 * amplitude, abs=0.05e-12)


def test_time_error_difference_is_the_run_minus_the_control():
    control = split_edges() + 4e-12 * np.sign(np.sin(np.arange(80)))
    assert time_error_difference(control, control) == pytest.approx(0.0, abs=1e-18)
    edges = split_edges(drift=0.2e-12)
    edges[40] += 5e-12
    assert time_error_difference(edges, split_edges()) == pytest.approx(5e-12, abs=0.2e-12)


def test_time_error_difference_pairs_the_nearest_edges():
    control = split_edges()
    edges = np.concatenate((control[:1] - 1 / 800e6, control + 2e-12 * (np.arange(80) == 10)))
    assert time_error_difference(edges, control) == pytest.approx(2e-12, abs=0.1e-12)


def test_time_error_difference_refuses():
    control = split_edges()
    for edges, reference in [
        (np.delete(control, 20), control),
        (control + 0.4e-9, control),
        (control[::-1], control),
        (control, control[:2]),
        (None, control),
        (control, []),
        (control[:1], control),
        (np.append(control[:-1], np.nan), control),
    ]:
        with pytest.raises(ValueError):
            time_error_difference(edges, reference)


def test_mean_period_reads_the_period_that_the_jitter_removes():
    t, v, rail, edges = rippled_grid(3e-12, f_grid=805e6)
    period, periods = mean_period(t, v, rail, edges[0] - 0.2e-9, edges[-1] + 0.2e-9)
    assert period == pytest.approx(1 / 805e6, rel=1e-6)
    assert periods == len(edges) - 1


def test_mean_period_uses_the_window_only():
    t, v, rail, edges = rippled_grid(0.0, count=100)
    period, periods = mean_period(t, v, rail, edges[10] - 0.2e-9, edges[49] + 0.2e-9)
    assert period == pytest.approx(1 / 800e6, rel=1e-6)
    assert periods == 39


def test_mean_period_refuses_a_window_outside_the_waveform():
    t, v, rail, edges = rippled_grid(3e-12)
    with pytest.raises(ValueError):
        mean_period(t, v, rail, edges[0] - 0.2e-9, t[-1] + 1e-9)


def test_window_mean_takes_the_values_inside():
    times = np.arange(10) * T_REF
    values = np.arange(10) * 1e-12
    assert window_mean(times, values, 2 * T_REF, 4 * T_REF) == pytest.approx(3e-12)


def test_window_mean_refuses():
    times = np.arange(10) * T_REF
    with pytest.raises(ValueError):
        window_mean(times, np.zeros(9), 0, T_REF)
    with pytest.raises(ValueError):
        window_mean(times, np.zeros(10), 20 * T_REF, 30 * T_REF)
