import math

import numpy as np

EDGES = ("rise", "fall", "both")


def _samples(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _waveform(t, v, name="v"):
    t = _samples("t", t)
    v = _samples(name, v)
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} samples and {name} has {len(v)}")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not in time order")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if np.ndim(value) != 0:
        raise ValueError(f"{name} must be a single number")
    return _samples(name, [value])[0]


def _level(name, level, v):
    if np.ndim(level) == 0:
        return np.full_like(v, _scalar(name, level))
    level = _samples(name, level)
    if len(level) != len(v):
        raise ValueError(f"{name} has {len(level)} samples and the waveform has {len(v)}")
    return level


def _edges(name, edges, least):
    edges = _samples(name, edges)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    if len(edges) < least:
        raise ValueError(f"{len(edges)} {name} given, at least {least} needed")
    return edges


def crossings(t, v, threshold, edge="rise"):
    """times where v crosses threshold (scalar or waveform), linear between samples; may be empty"""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")
    t, v = _waveform(t, v)
    difference = v - _level("threshold", threshold, v)

    # a sample exactly on the threshold counts as high, so every crossing is found once
    high = difference >= 0
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    if edge == "rise":
        index = np.flatnonzero(rising)
    elif edge == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    before, after = difference[index], difference[index + 1]
    fraction = before / (before - after)
    return t[index] + fraction * (t[index + 1] - t[index])


def _rises(t, v, threshold, least):
    rises = crossings(t, v, threshold, "rise")
    if len(rises) < least:
        raise ValueError(f"{len(rises)} rising crossings found, at least {least} needed")
    return rises


def period(t, v, threshold):
    """mean period in s over the whole cycles between the first and last rising crossings"""
    rises = _rises(t, v, threshold, 2)
    return float((rises[-1] - rises[0]) / (len(rises) - 1))


def frequency(t, v, threshold):
    """mean frequency in Hz over the whole cycles between the first and last rising crossings"""
    return 1.0 / period(t, v, threshold)


def duty(t, v, threshold):
    """mean high time over mean period, whole cycles from the first rising crossing"""
    rises = _rises(t, v, threshold, 2)
    falls = crossings(t, v, threshold, "fall")

    # crossings alternate, so the first fall after each rise ends its high time
    first_fall = np.searchsorted(falls, rises[:-1], side="right")
    high_time = falls[first_fall] - rises[:-1]
    cycle = (rises[-1] - rises[0]) / (len(rises) - 1)
    return float(np.mean(high_time) / cycle)


def _pair(ref_edges, fb_edges):
    ref = _edges("ref_edges", ref_edges, 2)
    fb = _edges("fb_edges", fb_edges, 1)
    ref_period = (ref[-1] - ref[0]) / (len(ref) - 1)

    # nearest fb edge on either side of each ref edge
    after = np.searchsorted(fb, ref)
    later = fb[np.minimum(after, len(fb) - 1)] - ref
    earlier = fb[np.maximum(after - 1, 0)] - ref
    error = np.where(np.abs(later) <= np.abs(earlier), later, earlier)
    paired = np.abs(error) < ref_period / 2
    return error, paired


def phase_errors(ref_edges, fb_edges):
    """fb minus ref in s (positive when fb lags) for every ref edge with a fb edge within half a period"""
    error, paired = _pair(ref_edges, fb_edges)
    if not np.any(paired):
        raise ValueError("no fb edge lies within half a reference period of a ref edge")
    return error[paired]


def settled_error(ref_edges, fb_edges, last):
    """largest |phase error| in s over the last `last` ref edges, each of which must have a fb edge"""
    if isinstance(last, (bool, np.bool_)) or not isinstance(last, (int, np.integer)) or last < 1:
        raise ValueError(f"last must be a positive whole number of cycles, got {last!r}")
    error, paired = _pair(ref_edges, fb_edges)
    if last > len(error):
        raise ValueError(f"{len(error)} ref edges given, {last} asked for")
    if not np.all(paired[-last:]):
        missing = int(np.count_nonzero(~paired[-last:]))
        raise ValueError(f"{missing} of the last {last} ref edges have no fb edge within half a period")
    return float(np.max(np.abs(error[-last:])))


def indexed_errors(ref_edges, fb_edges):
    """fb minus ref in s for every ref edge, in ref-edge order; a ref edge with no fb edge within half a
    reference period, or two ref edges sharing one fb edge, fails"""
    error, paired = _pair(ref_edges, fb_edges)
    if not np.all(paired):
        missing = np.flatnonzero(~paired)
        raise ValueError(f"ref edges {missing.tolist()} have no fb edge within half a reference period")
    fb_used = np.asarray(ref_edges, dtype=float) + error
    if len(np.unique(fb_used)) != len(fb_used):
        raise ValueError("two ref edges are paired with the same fb edge")
    return error


def largest_difference(predicted, measured, scale):
    """largest |predicted - measured| over matching indices, as a share of |scale|; lengths must agree"""
    predicted = _samples("predicted", predicted)
    measured = _samples("measured", measured)
    scale = _scalar("scale", scale)
    if len(predicted) != len(measured):
        raise ValueError(f"{len(predicted)} predicted values for {len(measured)} measured")
    if scale == 0:
        raise ValueError("scale is zero")
    return float(np.max(np.abs(predicted - measured)) / abs(scale))


def pp_time_error(t, v, threshold):
    """peak-to-peak time error in s of the rising crossings, least-squares mean period removed"""
    rises = _rises(t, v, threshold, 3)
    cycle = np.arange(len(rises)) - (len(rises) - 1) / 2
    elapsed = rises - rises[0]

    slope = np.sum(cycle * elapsed) / np.sum(cycle**2)
    residual = elapsed - np.mean(elapsed) - slope * cycle
    return float(np.ptp(residual))


def spur_dbc(t, ripple, f_ref, kvco_hz_per_v):
    """reference spur in dBc from the f_ref component of a ripple in V, over its last whole periods (two or more)"""
    t, ripple = _waveform(t, ripple, "ripple")
    f_ref = _scalar("f_ref", f_ref)
    kvco = _scalar("kvco_hz_per_v", kvco_hz_per_v)
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    if kvco == 0:
        raise ValueError("kvco_hz_per_v is zero")

    # the last whole reference periods, with a sample on every period boundary
    cycles = int(np.floor((t[-1] - t[0]) * f_ref + 1e-9))
    if cycles < 2:
        raise ValueError("the ripple spans less than two reference periods")
    start = max(t[-1] - cycles / f_ref, t[0])
    boundaries = start + np.arange(cycles) / f_ref
    time = np.union1d(t[t > start], boundaries)
    value = np.interp(time, t, ripple)

    # the trapezoid weights below lose accuracy when a step covers much of a cycle
    if np.max(np.diff(time)) > 1 / (20 * f_ref):
        raise ValueError("time steps longer than a twentieth of the reference period")

    # Take the drift from the mean of each period, which no harmonic of f_ref disturbs.
    # A line fitted to the whole record picks up the harmonics and biases the spur low.
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    limits = np.searchsorted(time, np.append(boundaries, time[-1]))
    means = np.diff(area[limits]) * f_ref
    middle = start + cycles / (2 * f_ref)
    centers = boundaries + 0.5 / f_ref - middle
    slope = np.sum(centers * (means - np.mean(means))) / np.sum(centers**2)
    residual = value - np.mean(means) - slope * (time - middle)

    span = time[-1] - time[0]
    phase = 2 * np.pi * f_ref * (time - start)
    in_phase = 2 / span * np.trapezoid(residual * np.cos(phase), time)
    quadrature = 2 / span * np.trapezoid(residual * np.sin(phase), time)

    amplitude = np.hypot(in_phase, quadrature)
    if amplitude == 0:
        raise ValueError("the ripple holds no reference component")
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * f_ref)))


def mean_power(t, drawn_current, voltage):
    """time average in W of current times voltage (scalar or waveform), current drawn from the supply positive"""
    t, drawn_current = _waveform(t, drawn_current, "drawn_current")
    voltage = _level("voltage", voltage, drawn_current)
    return float(np.trapezoid(drawn_current * voltage, t) / (t[-1] - t[0]))


def _window_rises(t, v, rail, start, stop):
    """rising crossings of half the instantaneous rail between start and stop, and the least-squares period"""
    t, v = _waveform(t, v)
    rail = _level("rail", rail, v)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    rises = crossings(t, v, rail / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising crossings in the window, at least 3 needed")
    cycle = np.arange(len(rises)) - (len(rises) - 1) / 2
    elapsed = rises - rises[0]
    slope = np.sum(cycle * elapsed) / np.sum(cycle**2)
    return rises, cycle, elapsed, float(slope)


def ripple_jitter(t, v, rail, start, stop):
    """peak-to-peak time error in s of the rising crossings of half the instantaneous rail between start
    and stop, least-squares mean period removed"""
    _, cycle, elapsed, slope = _window_rises(t, v, rail, start, stop)
    residual = elapsed - np.mean(elapsed) - slope * cycle
    return float(np.ptp(residual))


def mean_period(t, v, rail, start, stop):
    """(least-squares mean period in s, number of whole periods) of the rising crossings of half the
    instantaneous rail between start and stop, the period that ripple_jitter removes"""
    rises, _, _, slope = _window_rises(t, v, rail, start, stop)
    return slope, len(rises) - 1


def window_mean(times, values, start, stop):
    """mean of the values whose times lie from start to stop"""
    times = _samples("times", times)
    values = _samples("values", values)
    if len(times) != len(values):
        raise ValueError(f"{len(times)} times and {len(values)} values")
    inside = (times >= _scalar("start", start)) & (times <= _scalar("stop", stop))
    if not np.any(inside):
        raise ValueError(f"no value lies from {start:.4e} to {stop:.4e} s")
    return float(np.mean(values[inside]))


def time_error_difference(edges, control_edges):
    """peak-to-peak in s of edges minus control_edges, edge by edge, least-squares line removed; every
    control edge is paired with the nearest of edges, which must lie within a quarter of the control's
    mean period"""
    control = _edges("control_edges", control_edges, 3)
    edges = _edges("edges", edges, 1)
    period = (control[-1] - control[0]) / (len(control) - 1)

    after = np.searchsorted(edges, control)
    later = edges[np.minimum(after, len(edges) - 1)]
    earlier = edges[np.maximum(after - 1, 0)]
    paired = np.where(np.abs(later - control) <= np.abs(earlier - control), later, earlier)
    difference = paired - control
    far = np.flatnonzero(np.abs(difference) > period / 4)
    if len(far):
        raise ValueError(f"control edges {far.tolist()} have no edge within a quarter period")
    if len(np.unique(paired)) != len(paired):
        raise ValueError("two control edges are paired with the same edge")

    cycle = np.arange(len(control)) - (len(control) - 1) / 2
    slope = np.sum(cycle * difference) / np.sum(cycle**2)
    residual = difference - np.mean(difference) - slope * cycle
    return float(np.ptp(residual))


def period_means(t, v, edges):
    """mean of v over each interval between consecutive edges, linear between samples"""
    t, v = _waveform(t, v)
    edges = _edges("edges", edges, 2)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the edges reach outside the waveform")
    time = np.union1d(t[(t > edges[0]) & (t < edges[-1])], edges)
    value = np.interp(time, t, v)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    at = np.searchsorted(time, edges)
    return np.diff(area[at]) / np.diff(edges)


def level_drift(t, v, edges, interval):
    """change of v over interval, from a line through its means over the periods between edges (three or more)"""
    means = period_means(t, v, edges)
    if len(means) < 3:
        raise ValueError(f"{len(means)} whole periods given, at least 3 needed")
    interval = _scalar("interval", interval)
    middles = (edges[1:] + edges[:-1]) / 2
    return float(np.polyfit(middles, means, 1)[0] * interval)


def phase_drift(t, v, period, start, stop):
    """change of v over one period, between equal phases: the mean of v from start to stop less its mean one
    period earlier; a load that repeats every period drops out"""
    t, v = _waveform(t, v)
    period = _scalar("period", period)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not (t[0] <= start - period and start < stop <= t[-1]):
        raise ValueError(f"window {start:.4e} to {stop:.4e} s less one period lies outside the waveform")
    later = period_means(t, v, [start, stop])[0]
    earlier = period_means(t, v, [start - period, stop - period])[0]
    return float(later - earlier)


def rail_settling(t, v, period, tau, end, span):
    """(settled level, part still to settle at end) of a first-order RC rail whose load repeats every period

    The mean over the period before end (m) and its slope, from the change between equal phases over the
    span before end, give the level as m + tau dm/dt. The part still to settle at end is that of the
    exponential itself, which the period's mean holds scaled by (tau / period)(exp(period / tau) - 1).
    """
    tau = _scalar("tau", tau)
    span = _scalar("span", span)
    if tau <= 0 or span <= 0:
        raise ValueError("the time constant and the span must be positive")
    mean = period_means(t, v, [end - period, end])[0]
    slope = phase_drift(t, v, period, end - span, end) / period
    slope /= tau / span * math.expm1(span / tau)
    remaining = -tau * slope / (tau / period * math.expm1(period / tau))
    return float(mean + tau * slope), float(remaining)


def launch_delays(stages):
    """delay of each stage of a chain at its last output edge, every edge launched by the latest edge of
    the stage before it; stages are edge arrays in chain order, and each stage must be shorter than the
    spacing of its input edges"""
    if len(stages) < 2:
        raise ValueError("a chain needs at least two stages")
    stages = [_edges(f"stage {k} edges", edges, 1) for k, edges in enumerate(stages)]
    edge = stages[-1][-1]
    delays = []
    for k in range(len(stages) - 1, 0, -1):
        earlier = stages[k - 1][stages[k - 1] < edge]
        if len(earlier) == 0:
            raise ValueError(f"stage {k} edge at {edge:.4e} s has no earlier edge in stage {k - 1}")
        delays.append(float(edge - earlier[-1]))
        edge = earlier[-1]
    return delays[::-1]


def filtered_rail(t, v, drawn_current, supply, edges):
    """settled level of an RC-filtered rail still on its way, from its level v, the current drawn through
    its resistor and the supply before it, taken as means over the periods between edges

    The load's mean current and the capacitance come from a line through the resistor current against
    dv/dt (the load is taken as steady), and the resistance from the drop over the resistor current.
    Returns (settled level, load current, capacitance, resistance).
    """
    level = period_means(t, v, edges)
    if len(level) < 6:
        raise ValueError(f"{len(level)} whole periods given, at least 6 needed")
    current = period_means(t, drawn_current, edges)
    source = period_means(t, supply, edges)
    if np.any(current <= 0):
        raise ValueError("the filter's resistor carries no current")
    middles = (edges[1:] + edges[:-1]) / 2
    slope = np.gradient(level, middles)[1:-1]
    if np.ptp(slope) < 0.05 * np.max(np.abs(slope)):
        raise ValueError("dv/dt changes too little over the periods to part the load from the capacitance")
    columns = np.vstack([np.ones_like(slope), slope]).T
    (load, capacitance), *_ = np.linalg.lstsq(columns, current[1:-1], rcond=None)
    if capacitance <= 0 or load <= 0:
        raise ValueError(f"no RC settling found: load {load:.3e} A, capacitance {capacitance:.3e} F")
    resistance = float(np.mean((source - level) / current))
    return float(np.mean(source) - resistance * load), float(load), float(capacitance), resistance
