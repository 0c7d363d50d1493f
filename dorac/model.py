import bisect
import math
from dataclasses import dataclass, field, replace

import numpy as np

from dorac.measure import phase_errors, settled_error

BANDS = 8
DAC_CODES = 64
PUMP_CODES = 16
BANDWIDTH_TARGET_HZ = 1.9e6
RELOCK_ERROR_S = 100e-12
SETTLED_CYCLES = 40
RESONANT_MIN_N = 12
PAIR_SPAN_V = 0.025

# The logic's wake in reference cycles. A pin edge just after a ref edge is sampled on the next one and
# taken by the state machine two edges later, which enables the blocks. The ring's start count follows,
# and in resonant mode the sector buffer runs for one cycle before the dividers are released.
WAKE_TAKEN_CYCLES = 3
START_CYCLES = 11
BUFFER_LEAD_CYCLES = 1

# fast lock: from the divider release the logic triples the pump current and the filter's switch puts a
# resistor across R that leaves R/sqrt(3), for this many reference cycles
FAST_CYCLES = 100

# charge that the fast-lock switch leaves on vctrl (C2) and on C1 as it opens and as it closes
SWITCH_CHARGES = ("fast_open_vctrl_c", "fast_open_c1_c", "fast_close_vctrl_c", "fast_close_c1_c")


def _dac_levels(vdd_v=1.8):
    return tuple(vdd_v * (0.42 + 0.34 * code / (DAC_CODES - 1)) for code in range(DAC_CODES))


def _pump_codes():
    return tuple(15e-6 + 7e-6 * code for code in range(PUMP_CODES))


def fast_code(icp_code):
    """pump code of the fast lock: 3 c + 4 triples Icp = 7.5 uA x (2 + c), up to the top code"""
    return min(3 * icp_code + 4, PUMP_CODES - 1)


@dataclass
class LoopParameters:
    """loop figures at one corner, with grid frequency tabulated against vctrl through the regulator"""

    tuning_vctrl_v: np.ndarray
    tuning_hz: np.ndarray
    f_ref_hz: float = 50e6
    n: int = 16
    regulator_gain_v_per_v: float = 0.95
    regulator_tau_s: float = 1 / (2 * math.pi * 30e6)
    pump_up_a: float = 45e-6
    pump_down_a: float = 45e-6
    pump_leakage_a: float = 0.0
    r_ohm: float = 4e3
    c1_f: float = 115e-12
    c2_f: float = 2e-12
    pfd_reset_s: float = 250e-12
    latency_s: float = 1.5e-9
    dac_levels_v: tuple = field(default_factory=_dac_levels)
    icp_per_code_a: tuple = field(default_factory=_pump_codes)
    near_window_s: float = 150e-12
    wake_delay_s: float = 0.3e-6
    wake_vreg_time_s: tuple = ()
    wake_vreg_excess_v: tuple = ()
    close_shift_time_s: tuple = ()
    close_shift_s: tuple = ()
    charge_offsets_s: tuple = ()
    charge_c: tuple = ()
    charge_up_a: float = 0.0
    charge_down_a: float = 0.0
    bleed_time_s: tuple = ()
    bleed_a: tuple = ()
    pair_n: tuple = ()
    pair_band: tuple = ()
    pair_vctrl_v: tuple = ()
    pair_low_hz: tuple = ()
    pair_high_hz: tuple = ()
    fast_r_ohm: float = 0.0
    fast_switch_levels_v: tuple = ()
    fast_open_vctrl_c: tuple = ()
    fast_open_c1_c: tuple = ()
    fast_close_vctrl_c: tuple = ()
    fast_close_c1_c: tuple = ()

    def __post_init__(self):
        self.tuning_vctrl_v = vctrl = np.asarray(self.tuning_vctrl_v, dtype=float)
        self.tuning_hz = table = np.asarray(self.tuning_hz, dtype=float)
        if vctrl.ndim != 1 or len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError("tuning_vctrl_v must hold at least two increasing voltages")
        if table.shape != (BANDS, len(vctrl)):
            raise ValueError(f"tuning_hz must be {BANDS} bands by {len(vctrl)} points, got {table.shape}")
        if len(self.dac_levels_v) != DAC_CODES or len(self.icp_per_code_a) != PUMP_CODES:
            raise ValueError(f"dac_levels_v needs {DAC_CODES} entries and icp_per_code_a {PUMP_CODES}")
        for times, values in (("wake_vreg_time_s", "wake_vreg_excess_v"), ("close_shift_time_s", "close_shift_s"),
                              ("charge_offsets_s", "charge_c"), ("bleed_time_s", "bleed_a")):
            first, second = getattr(self, times), getattr(self, values)
            if len(first) != len(second):
                raise ValueError(f"{times} and {values} differ in length")
            if len(first) == 1 or np.any(np.diff(np.asarray(first, dtype=float)) <= 0):
                raise ValueError(f"{times} must be empty or at least two increasing values")
        pairs = [self.pair_n, self.pair_band, self.pair_vctrl_v, self.pair_low_hz, self.pair_high_hz]
        if len({len(values) for values in pairs}) != 1:
            raise ValueError("pair_n, pair_band, pair_vctrl_v, pair_low_hz and pair_high_hz differ in length")
        if any(high <= low for low, high in zip(self.pair_low_hz, self.pair_high_hz)):
            raise ValueError("a pair's frequency does not rise with vctrl")
        if not 0 <= self.fast_r_ohm < self.r_ohm:
            raise ValueError(f"fast_r_ohm {self.fast_r_ohm:g} must be zero or below r_ohm {self.r_ohm:g}")
        levels = np.asarray(self.fast_switch_levels_v, dtype=float)
        if np.any(np.diff(levels) <= 0):
            raise ValueError("fast_switch_levels_v must rise")
        for name in SWITCH_CHARGES:
            charges = getattr(self, name)
            if len(charges) != len(levels):
                raise ValueError(f"{name} holds {len(charges)} charges for {len(levels)} fast_switch_levels_v")
            if not np.all(np.isfinite(np.asarray(charges, dtype=float))):
                raise ValueError(f"{name} holds a charge that is not finite")

    @property
    def t_ref_s(self):
        return 1 / self.f_ref_hz


class CalibrationError(ValueError):
    def __init__(self, message, band, dac_code):
        super().__init__(message)
        self.band = band
        self.dac_code = dac_code


# tuning table

# The table's top level lies below the top of the vctrl window, and a lock above it (band 0 at ss) is found
# on the table's linear extension and then read on its own pair.
VCTRL_WINDOW_V = (0.80, 1.30)

def _own_pair(p, band):
    for n, pair_band, centre, low, high in zip(p.pair_n, p.pair_band, p.pair_vctrl_v, p.pair_low_hz,
                                               p.pair_high_hz):
        if n == p.n and pair_band == band:
            return (centre - PAIR_SPAN_V, low), (centre + PAIR_SPAN_V, high)
    return None


def _curve(p, band):
    """f(vctrl) of one band as a fast scalar function, linear beyond the table ends; the band that p.n
    locks in takes its pair in place of any table point between them"""
    points = [float(v) for v in p.tuning_vctrl_v]
    values = [float(f) for f in p.tuning_hz[band]]
    pair = _own_pair(p, band)
    if pair:
        (v_low, f_low), (v_high, f_high) = pair
        outside = [(v, f) for v, f in zip(points, values) if not v_low - 1e-6 <= v <= v_high + 1e-6]
        merged = sorted(outside + [(float(v_low), float(f_low)), (float(v_high), float(f_high))])
        points, values = [v for v, _ in merged], [f for _, f in merged]
    last = len(points) - 2

    def frequency(vctrl):
        index = min(max(bisect.bisect_right(points, vctrl) - 1, 0), last)
        slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
        return max(values[index] + slope * (vctrl - points[index]), 0.0)

    return frequency


def frequency_curve(p, band):
    """f(vctrl) of one band as a scalar function, as simulate uses it"""
    return _curve(p, band)


def ring_frequency(p, band, vctrl):
    curve = _curve(p, band)
    return np.vectorize(curve, otypes=[float])(vctrl)


def lock_pair(p, band, vctrl):
    """(vctrl, f) of the two points measured either side of the locking vctrl of p.n, or None when
    none was measured for p.n in band or vctrl lies outside them"""
    pair = _own_pair(p, band)
    if pair and pair[0][0] - 1e-9 <= vctrl <= pair[1][0] + 1e-9:
        return pair
    return None


def kvco(p, band, vctrl, step_v=1e-3):
    """Hz/V seen from vctrl, regulator gain included: the slope of the measured pair near lock, and
    elsewhere the table's, where a breakpoint gives the mean of its two segments"""
    pair = lock_pair(p, band, vctrl)
    if pair:
        (v_low, f_low), (v_high, f_high) = pair
        return (f_high - f_low) / (v_high - v_low)
    curve = _curve(p, band)
    return (curve(vctrl + step_v) - curve(vctrl - step_v)) / (2 * step_v)


def locking_vctrl(p, band, target_hz):
    """vctrl at which the band runs at target_hz: on the pair's chord where one was measured, else
    the table's nearest point on a 0.1 mV grid across the vctrl window"""
    low = min(float(p.tuning_vctrl_v[0]), VCTRL_WINDOW_V[0])
    high = max(float(p.tuning_vctrl_v[-1]), VCTRL_WINDOW_V[1])
    sweep = np.linspace(low, high, int(round((high - low) / 0.1e-3)) + 1)
    vctrl = float(sweep[int(np.argmin(np.abs(ring_frequency(p, band, sweep) - target_hz)))])
    pair = lock_pair(p, band, vctrl)
    if pair:
        (v_low, f_low), (v_high, f_high) = pair
        chord = v_low + (target_hz - f_low) * (v_high - v_low) / (f_high - f_low)
        if v_low <= chord <= v_high:
            return float(chord)
    return vctrl


def _pump_currents(p, icp):
    """up and down currents at a mean of icp, keeping the measured up/down ratio"""
    mean = (p.pump_up_a + p.pump_down_a) / 2
    return icp * p.pump_up_a / mean, icp * p.pump_down_a / mean


def _table(times, values):
    """a fast interpolating function of a measured trajectory, zero when none was given"""
    if not len(times):
        return lambda t: 0.0
    times = [float(t) for t in times]
    values = [float(v) for v in values]

    def value(t):
        if t <= times[0]:
            return values[0]
        if t >= times[-1]:
            return values[-1]
        index = bisect.bisect_right(times, t) - 1
        share = (t - times[index]) / (times[index + 1] - times[index])
        return values[index] + share * (values[index + 1] - values[index])

    return value


def _charge_correction(p, up_a, down_a):
    """charge to add at the end of each PFD cycle against its phase offset (fb minus ref): what the pump
    bench's pulses deliver beyond ideal pulses of its own currents (charge_up_a, charge_down_a).
    charge_c holds the pulses alone, and the leakage runs on as a current of its own."""
    if not len(p.charge_offsets_s):
        return None
    offsets = np.asarray(p.charge_offsets_s, dtype=float)
    up = p.charge_up_a or up_a
    down = p.charge_down_a or down_a
    pulses = up * (p.pfd_reset_s + np.maximum(offsets, 0)) - down * (p.pfd_reset_s + np.maximum(-offsets, 0))
    return _table(offsets, np.asarray(p.charge_c, dtype=float) - pulses)


# linear loop

def open_loop(p, band, vctrl, icp, f):
    """G(j2pi f) with the reference sampling taken as a delay of half a reference period, exp(-s T/2)"""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    c_series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    filter_impedance = (1 + s * p.r_ohm * p.c1_f) / (s * (p.c1_f + p.c2_f) * (1 + s * p.r_ohm * c_series))
    regulator = 1 / (1 + s * p.regulator_tau_s)
    delay = np.exp(-s * (p.t_ref_s / 2 + p.latency_s))

    # the 2pi of the pump gain (icp/2pi A/rad) cancels the 2pi of the ring gain (rad/s/V)
    return icp * filter_impedance * regulator * kvco(p, band, vctrl) / (s * p.n) * delay


def _unwrapped_phase(gain):
    phase = np.unwrap(np.angle(gain))

    # below crossover the two integrators put the phase near -180 degrees, never near +180
    if phase[0] > 0:
        phase -= 2 * math.pi
    return phase


def crossover(p, band, vctrl, icp, f_low_hz=1e3, f_high_hz=None, points=4000):
    """(bandwidth_hz, phase_margin_deg) at the first unity-gain crossing of |G|"""
    f_high_hz = f_high_hz or 10 * p.f_ref_hz
    f = np.geomspace(f_low_hz, f_high_hz, points)
    magnitude = np.abs(open_loop(p, band, vctrl, icp, f))
    if magnitude[0] <= 1:
        raise ValueError(f"|G| is below one already at {f_low_hz:g} Hz")
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise ValueError(f"|G| stays above one up to {f_high_hz:g} Hz")

    # bisect on log f between the grid points around the crossing
    low, high = f[below[0] - 1], f[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(p, band, vctrl, icp, middle)) >= 1:
            low = middle
        else:
            high = middle
    bandwidth = math.sqrt(low * high)

    sweep = np.append(f[: below[0]], bandwidth)
    phase = _unwrapped_phase(open_loop(p, band, vctrl, icp, sweep))[-1]
    return bandwidth, 180 + math.degrees(phase)


def closed_loop_response(p, band, vctrl, icp, f_low_hz=1e4, f_high_hz=None, points=3000):
    """(-3 dB frequency of G/(1+G) in Hz, its peaking in dB)"""
    f_high_hz = f_high_hz or p.f_ref_hz
    f = np.geomspace(f_low_hz, f_high_hz, points)
    gain = open_loop(p, band, vctrl, icp, f)
    magnitude = np.abs(gain / (1 + gain))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point inside the sweep")
    k = below[0]
    share = (magnitude[k - 1] - 1 / math.sqrt(2)) / (magnitude[k - 1] - magnitude[k])
    corner = math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1])))
    return corner, 20 * math.log10(max(float(np.max(magnitude)), 1.0))


def step_response(p, band, vctrl, icp, times, step_s=None):
    """fb edge shift per unit reference step from the linear closed loop G/(1+G), by inverse FFT"""
    times = np.asarray(times, dtype=float)
    step_s = step_s or p.t_ref_s / 50
    window = max(20e-6, 4 * float(np.max(times)))
    count = 1 << math.ceil(math.log2(window / step_s))
    f = np.fft.rfftfreq(count, step_s)

    closed = np.ones(len(f), dtype=complex)
    gain = open_loop(p, band, vctrl, icp, f[1:])
    closed[1:] = gain / (1 + gain)
    response = np.cumsum(np.fft.irfft(closed, count))
    return np.interp(times, np.arange(count) * step_s, response)


# calibration

def _band_search(p, target_hz, vctrl):
    """3-bit successive approximation: keep a bit while the counted frequency stays on the slow side"""
    rising = ring_frequency(p, BANDS - 1, vctrl) > ring_frequency(p, 0, vctrl)
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        slow = ring_frequency(p, trial, vctrl) <= target_hz
        if slow == rising:
            band = trial
    return band


def calibrate(p, bandwidth_hz=BANDWIDTH_TARGET_HZ):
    """(band, dac_code, icp_code) for n times the reference"""
    target = p.n * p.f_ref_hz
    band = _band_search(p, target, p.dac_levels_v[DAC_CODES // 2])

    levels = np.asarray(p.dac_levels_v)
    frequencies = ring_frequency(p, band, levels)
    dac_code = int(np.argmin(np.abs(frequencies - target)))
    if not min(frequencies) <= target <= max(frequencies):
        end = "an end band" if band in (0, BANDS - 1) else "a middle band"
        raise CalibrationError(
            f"DAC search saturates at code {dac_code} in {end} (band {band}): "
            f"{frequencies[dac_code] / 1e6:.1f} MHz for a target of {target / 1e6:.1f} MHz",
            band,
            dac_code,
        )
    vctrl = levels[dac_code]

    # closed form first, then the neighbours judged by the numeric crossover
    gain = p.r_ohm * kvco(p, band, vctrl) / (2 * math.pi * p.n)
    estimate = int(np.argmin([abs(icp * gain - bandwidth_hz) for icp in p.icp_per_code_a]))
    candidates = range(max(estimate - 1, 0), min(estimate + 2, PUMP_CODES))
    icp_code = min(
        candidates,
        key=lambda code: abs(crossover(p, band, vctrl, p.icp_per_code_a[code])[0] - bandwidth_hz),
    )
    return band, dac_code, icp_code


# edge-to-edge simulation

def _propagator(p, step_s):
    """exact state transition over step_s for x = (v_c1, vctrl, vreg) under a constant pump current"""
    r, c1, c2 = p.r_ohm, p.c1_f, p.c2_f
    tau, gain = p.regulator_tau_s, p.regulator_gain_v_per_v
    augmented = np.array(
        [
            [-1 / (r * c1), 1 / (r * c1), 0, 0],
            [1 / (r * c2), -1 / (r * c2), 0, 1 / c2],
            [0, gain / tau, -1 / tau, 0],
            [0, 0, 0, 0],
        ]
    ) * step_s
    transition = _expm(augmented)
    return [list(map(float, row)) for row in transition[:3]]


def filter_transition(p, step_s):
    """rows giving (v_c1, vctrl, vreg) after step_s from (v_c1, vctrl, vreg, pump current), as simulate uses them"""
    return _propagator(p, step_s)


def switch_charges(p, opening, vctrl):
    """(charge on C1, charge on vctrl) in C that the fast-lock switch leaves as it opens or closes at vctrl,
    interpolated between fast_switch_levels_v and held at the end levels"""
    if not len(p.fast_switch_levels_v):
        return 0.0, 0.0
    edge = "open" if opening else "close"
    levels = np.asarray(p.fast_switch_levels_v, dtype=float)
    c1 = float(np.interp(vctrl, levels, getattr(p, f"fast_{edge}_c1_c")))
    node = float(np.interp(vctrl, levels, getattr(p, f"fast_{edge}_vctrl_c")))
    return c1, node


def switched(p, opening, vctrl):
    """(C1 step, vctrl step) in V that the fast-lock switch gives the filter's nodes as it opens or closes"""
    c1, node = switch_charges(p, opening, vctrl)
    return c1 / p.c1_f, node / p.c2_f


KICK_STEPS_PER_TAU = 20
KICK_TAUS = 400
KICK_SETTLED = 1e-7


def switch_kick(p, band, vctrl, opening):
    """shift in s of the fb edges (fb minus ref) that the switch's charge at vctrl gives the ring through the
    filter and the regulator, the ring held at its rate after the charge has spread over C1 and C2. After an
    opening the filter has R, after a closing the fast R."""
    if not opening and not p.fast_r_ohm:
        raise ValueError("the loop parameters carry no fast-lock resistance")
    after = p if opening else replace(p, r_ohm=p.fast_r_ohm, fast_r_ohm=0.0)
    c1_step, vctrl_step = switched(p, opening, vctrl)
    if not c1_step and not vctrl_step:
        return 0.0
    spread = (p.c1_f * c1_step + p.c2_f * vctrl_step) / (p.c1_f + p.c2_f)
    frequency = _curve(p, band)
    gain = p.regulator_gain_v_per_v
    settled_rate = frequency(vctrl + spread)
    if settled_rate <= 0:
        raise ValueError(f"band {band} does not run at vctrl {vctrl:.3f} V")

    # the steps resolve the faster of the filter's and the regulator's time constants, and the count runs
    # KICK_TAUS of the slower one, which is what the settling waits for
    taus = (after.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f), p.regulator_tau_s)
    step = min(taus) / KICK_STEPS_PER_TAU
    transition = _propagator(after, step)
    # the departure from the start is advanced, because at a volt the steps would drown in rounding
    moved = [c1_step, vctrl_step, 0.0]
    rate = frequency(vctrl) - settled_rate
    cycles = 0.0
    settled = KICK_SETTLED * max(abs(c1_step), abs(vctrl_step))
    for _ in range(math.ceil(KICK_TAUS * max(taus) / step)):
        moved = _advance(transition, moved, 0.0)
        new_rate = frequency(vctrl + moved[2] / gain) - settled_rate
        cycles += step * (rate + new_rate) / 2
        rate = new_rate
        if max(abs(moved[1] - spread), abs(moved[2] - gain * spread)) < settled:
            return -cycles / settled_rate
    raise ValueError(f"the switch's charge has not spread within {KICK_TAUS} of the slower time constant")


def _expm(matrix):
    """scaling and squaring with a Taylor series, ample for a 4x4 with small entries"""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _advance(transition, state, current):
    return [row[0] * state[0] + row[1] * state[1] + row[2] * state[2] + row[3] * current for row in transition]


def first_reference_s(p, phase_error0_s, steps_per_cycle=200):
    """time of simulate's first ref edge, on its sub-step grid, late enough for a leading fb edge"""
    substep = p.t_ref_s / steps_per_cycle
    return substep * math.ceil((max(p.latency_s - phase_error0_s, 0.0) + substep) / substep)


@dataclass
class FastLock:
    """settings of the fast lock: p with the switched filter R and the fast code's charge table, the fast code's
    mean current, and the index of simulate's ref edge on which the normal code and R return"""

    p: LoopParameters
    icp_a: float
    until_edge: int


def fast_lock(p, fast_p, icp_code, cycles=FAST_CYCLES):
    """the FastLock of a release: the logic loads its count on the release edge, one edge before simulate's
    first, and fast_p carries the fast code's charge table"""
    if not p.fast_r_ohm:
        raise ValueError("the loop parameters carry no fast-lock resistance")
    code = fast_code(icp_code)
    return FastLock(replace(fast_p, r_ohm=p.fast_r_ohm, fast_r_ohm=0.0), p.icp_per_code_a[code], cycles - 1)


def simulate(p, band, vctrl0, icp, phase_error0_s, cycles, ref_step_s=None, step_cycle=None, steps_per_cycle=200,
             wake_at_s=None, dac_off_at_s=None, fast=None):
    """ref edge times, fb edge times at the PFD and vctrl at each ref edge, both filter nodes preset to vctrl0

    With wake_at_s (the time from the blocks' enable to the dividers' release) vreg follows the wake bench's
    trajectory on top of the regulator's own lag, and in resonant mode the fb edges carry the shift
    that the sector buffer's start leaves. From dac_off_at_s, the time at which the dac is switched off,
    the measured bleed from dacout flows into C1. With fast (a FastLock) the filter has the switched R and
    the pump the fast code until the ref edge fast.until_edge. The switch's charge enters C1 and vctrl as it
    closes at the start and as it opens on that edge.
    """
    if (ref_step_s is None) != (step_cycle is None):
        raise ValueError("a reference step needs both ref_step_s and step_cycle")
    period = p.t_ref_s
    substep = period / steps_per_cycle
    frequency = _curve(p, band)
    gain = p.regulator_gain_v_per_v
    up_a, down_a = _pump_currents(p, icp)

    # pump currents, charge correction and filter transitions of each setting, True for the fast lock
    pumps = {False: (up_a, down_a, _charge_correction(p, up_a, down_a))}
    filters = {False: p}
    if fast is not None:
        fast_up, fast_down = _pump_currents(fast.p, fast.icp_a)
        pumps[True] = (fast_up, fast_down, _charge_correction(fast.p, fast_up, fast_down))
        filters[True] = fast.p
    transitions = {key: {} for key in filters}
    excess = shift = _table((), ())
    bleed = _table((), ())
    if dac_off_at_s is not None and len(p.bleed_time_s):
        bled = _table(p.bleed_time_s, p.bleed_a)
        last = float(p.bleed_time_s[-1])
        bleed = lambda t: bled(t - dac_off_at_s) if 0.0 <= t - dac_off_at_s <= last else 0.0
    if wake_at_s is not None:
        vreg_excess = _table(p.wake_vreg_time_s, p.wake_vreg_excess_v)
        excess = lambda t: vreg_excess(t + wake_at_s) if p.wake_vreg_time_s and t + wake_at_s <= p.wake_vreg_time_s[-1] else 0.0
        if p.n >= RESONANT_MIN_N:
            shift = _table(p.close_shift_time_s, p.close_shift_s)

    def transition(step, setting):
        key = round(step / substep * 2**20)
        cache = transitions[setting]
        if key not in cache:
            cache[key] = _propagator(filters[setting], step)
        return cache[key]

    def advance(step, state, current, time):
        moved = _advance(transition(step, time < switch_at), state, current)

        # the bleed enters C1 directly, a few nA to a few uA, so a step of it is small beside C1's charge
        moved[0] += (bleed(time) + bleed(time + step)) / 2 * step / p.c1_f
        return moved

    first_ref = first_reference_s(p, phase_error0_s, steps_per_cycle)
    ref_times = first_ref + period * np.arange(cycles)
    if ref_step_s is not None:
        ref_times[step_cycle:] += ref_step_s
    end_time = ref_times[-1] + period / 2
    switch_at = -math.inf
    if fast is not None:
        switch_at = float(ref_times[fast.until_edge]) if fast.until_edge < cycles else math.inf

    # divided ring phase in fb cycles, placed so the first fb edge lands phase_error0_s after the first ref edge
    crossing = first_ref + phase_error0_s - p.latency_s
    phase = -frequency(vctrl0) * crossing / p.n
    threshold = math.floor(phase) + 1

    state = [vctrl0, vctrl0, gain * vctrl0]
    if fast is not None:
        c1_step, vctrl_step = switched(p, False, vctrl0)
        state[0] += c1_step
        state[1] += vctrl_step
    time = 0.0
    up = down = False
    reset_at = None
    up_from = down_from = None
    cycle_fast = False
    fb_arrivals = []
    next_ref = 0
    ref_edges, fb_edges, vctrl_at_ref = [], [], []

    while time < end_time:
        events = [end_time, math.floor(time / substep + 1e-9) * substep + substep]
        if next_ref < cycles:
            events.append(ref_times[next_ref])
        if fb_arrivals:
            events.append(fb_arrivals[0])
        if reset_at is not None:
            events.append(reset_at)
        if time < switch_at:
            events.append(switch_at)
        stop = min(events)

        # a PFD cycle keeps the pump code it started with, since the code changes on a ref edge
        cycle_up_a, cycle_down_a, correction = pumps[cycle_fast]
        current = up * cycle_up_a - down * cycle_down_a + p.pump_leakage_a
        start_rate = frequency((state[2] + excess(time)) / gain) / p.n
        new_state = advance(stop - time, state, current, time)
        end_rate = frequency((new_state[2] + excess(stop)) / gain) / p.n
        step = stop - time
        new_phase = phase + step * (start_rate + end_rate) / 2

        # ring crossing: the rate is linear across the step, so solve the quadratic
        if new_phase >= threshold:
            slope = (end_rate - start_rate) / step
            need = threshold - phase
            if abs(slope) * step > 1e-9 * start_rate:
                into = (-start_rate + math.sqrt(start_rate**2 + 2 * slope * need)) / slope
            else:
                into = need / start_rate
            arrival = time + into + p.latency_s + shift(time + into)
            fb_arrivals.append(arrival)
            threshold += 1
            if arrival < stop:
                stop = arrival
                step = stop - time
                new_state = advance(step, state, current, time)
                end_rate = frequency((new_state[2] + excess(stop)) / gain) / p.n
                new_phase = phase + step * (start_rate + end_rate) / 2

        if time < switch_at <= stop:
            c1_step, vctrl_step = switched(p, True, new_state[1])
            new_state[0] += c1_step
            new_state[1] += vctrl_step
        time, state, phase = stop, new_state, new_phase

        # PFD events at this instant; edges during the reset pulse are lost
        idle = not up and not down
        if next_ref < cycles and ref_times[next_ref] <= time:
            ref_edges.append(time)
            vctrl_at_ref.append(state[1])
            next_ref += 1
            if reset_at is None:
                up = True
                up_from = time if up_from is None else up_from
        if fb_arrivals and fb_arrivals[0] <= time:
            fb_edges.append(fb_arrivals.pop(0))
            if reset_at is None:
                down = True
                down_from = time if down_from is None else down_from
        if idle and (up or down):
            cycle_fast = time < switch_at
        if reset_at is not None and reset_at <= time:
            if correction is not None:
                offset = down_from - up_from
                delivered = cycle_up_a * (time - up_from) - cycle_down_a * (time - down_from)
                state[1] += (correction(offset) + _ideal(p, cycle_up_a, cycle_down_a, offset) - delivered) / p.c2_f
            up = down = False
            reset_at = None
            up_from = down_from = None
        if up and down and reset_at is None:
            reset_at = time + p.pfd_reset_s

    return np.array(ref_edges), np.array(fb_edges), np.array(vctrl_at_ref)


def _ideal(p, up_a, down_a, offset):
    return up_a * (p.pfd_reset_s + max(offset, 0.0)) - down_a * (p.pfd_reset_s + max(-offset, 0.0))


def near(p, ref_edges, fb_edges):
    """lock indication per paired ref edge: neither pump pulse outlasts the reset by the near window"""
    return np.abs(phase_errors(ref_edges, fb_edges)) < p.near_window_s


def wake_enable_s(p):
    """longest time from the wake pin to the blocks' enable"""
    return WAKE_TAKEN_CYCLES * p.t_ref_s


def wake_close_s(p):
    """longest time from the wake pin to the dividers' release in the mode that p.n selects"""
    cycles = WAKE_TAKEN_CYCLES + START_CYCLES
    if p.n >= RESONANT_MIN_N:
        cycles += BUFFER_LEAD_CYCLES
    return cycles * p.t_ref_s


def relock_time(p, band, dac_code, icp, phase_error0_s, start_delay_s=None, cycles=150, fast=None):
    """wake with stored codes: time from the wake pin to the last ref edge with more than 100 ps of
    error; start_delay_s is the pin to the release, and the wake bench's vreg runs from the enable"""
    return relock_run(p, band, dac_code, icp, phase_error0_s, start_delay_s, cycles, fast)[0]


def relock_run(p, band, dac_code, icp, phase_error0_s, start_delay_s=None, cycles=150, fast=None):
    """(relock time as relock_time gives it, ref edges, fb edges)"""
    if start_delay_s is None:
        start_delay_s = wake_close_s(p)
    enabled_for_s = start_delay_s - wake_enable_s(p)
    if enabled_for_s < 0:
        raise ValueError("the dividers are released before the blocks are enabled")
    # the logic switches the dac off as it releases the preset and the dividers
    ref, fb, _ = simulate(p, band, p.dac_levels_v[dac_code], icp, phase_error0_s, cycles, wake_at_s=enabled_for_s,
                          dac_off_at_s=0.0, fast=fast)
    if settled_error(ref, fb, SETTLED_CYCLES) > RELOCK_ERROR_S:
        raise ValueError(f"not relocked within {cycles} reference cycles")
    late = np.flatnonzero(nearest_errors(ref, fb) > RELOCK_ERROR_S)
    settled_from = ref[late[-1]] if len(late) else 0.0
    return start_delay_s + settled_from, ref, fb


def nearest_errors(ref, fb):
    """|error| of each ref edge to its nearest fb edge on either side, so a slipped cycle counts as large"""
    after = np.searchsorted(fb, ref)
    later = np.abs(fb[np.minimum(after, len(fb) - 1)] - ref)
    earlier = np.abs(fb[np.maximum(after - 1, 0)] - ref)
    return np.minimum(later, earlier)
