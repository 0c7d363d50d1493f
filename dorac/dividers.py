import numpy as np

from dorac import decks
from dorac.measure import crossings
from dorac.spice import SimulationError, read_table

F_REF_HZ = 50e6
T_REF_S = 1 / F_REF_HZ
EDGE_S = 50e-12
ARM_S = 5e-9

# The PFD decks run at 333 MHz: every state settles within 1.5 ns of an edge, and a 20 ns idle
# period would only add time points.
PFD_PERIOD_S = 3e-9
PFD_STEP_S = 20e-12
SETTLED_S = 1e-9

DIVIDE_BY = (8, 9, 12, 15, 16)
COUNT_STEPS = 10
SAMPLE_CYCLES = 6
RELEASE_S = 5.25e-9
SLOW_CLOCK_HZ = 500e6
COUNT_CLOCK_HZ = 1e9
SPEED_N = 9
# bypass left the divider rail filter's MOS capacitor 56 mV above the supply at ss, so it stays off
BYPASS = False

# top speed, as multiples of the ring's fastest frequency, tried upwards until a count fails
SPEED_RATIOS = (1.0, 1.3)
RING_SETTLE_S = 30e-9
RING_READ_S = 7e-9

NEAR_SWEEP_PS = list(range(75, 285, 30))
LINEAR_ERRORS_PS = (20, -20)
ZERO_CYCLES = 4


def pulse_source(name, node, rises, width, stop, vdd):
    """kit inverter fed by a pwl source, so node rises at each of rises (plus the inverter delay);
    width is one high time or one for each rise"""
    widths = np.broadcast_to(np.asarray(width, dtype=float), (len(rises),))
    points = [(0.0, vdd)]
    for rise, high in zip(rises, widths):
        points += [(rise, vdd), (rise + EDGE_S, 0.0), (rise + high, 0.0), (rise + high + EDGE_S, vdd)]
    points.append((stop, vdd))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return [f"vs_{name} s_{name} 0 pwl({text})",
            f"xs_{name} s_{name} 0 0 logic logic {node} sky130_fd_sc_hd__inv_2"]


def logic_input(name, node, vdd, level=None, switch=None):
    """a 1.8 V logic input through a kit buffer, either fixed or switching once"""
    if switch is None:
        # tied to a rail: a source branch carrying only gate current stalls the time step
        rail = "logic" if level else "0"
        return [f"xs_{name} {rail} 0 0 logic logic {node} sky130_fd_sc_hd__buf_2"]
    text = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in switch)
    return [f"vs_{name} s_{name} 0 pwl({text})",
            f"xs_{name} s_{name} 0 0 logic logic {node} sky130_fd_sc_hd__buf_2"]


def step(level_before, time, level_after):
    return [(0.0, level_before), (time, level_before), (time + EDGE_S, level_after)]


def pulses(t, v, threshold):
    """(rise, fall) pairs of every complete high pulse"""
    rises = crossings(t, v, threshold, "rise")
    falls = crossings(t, v, threshold, "fall")
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            pairs.append((rise, after[0]))
    return np.array(pairs).reshape(-1, 2)


def width_near(pairs, time, window):
    """width of the pulse that starts inside time +- window"""
    inside = pairs[np.abs(pairs[:, 0] - time) < window]
    if len(inside) != 1:
        raise SimulationError(f"{len(inside)} pulses start within {window * 1e9:.1f} ns of {time * 1e9:.3f} ns")
    return inside[0, 1] - inside[0, 0]


# phase detector

def pfd_deck(sim, ref_rises, fb_rises, stop, arm_switch):
    vdd = sim.corner.vdd
    lines = ["vrail rail 0 {vdd}", "vi_pfd rail raw_pfd 0", "xvdivf raw_pfd vdd_pfd 0 vdivf", "vlogic logic 0 {vdd}"]
    lines += pulse_source("ref", "ref", ref_rises, PFD_PERIOD_S / 2, stop, vdd)
    lines += pulse_source("fb", "fb", fb_rises, PFD_PERIOD_S / 2, stop, vdd)
    lines += logic_input("arm", "arm", vdd, switch=arm_switch)
    lines.append("xdut ref fb arm up upb dn dnb near ref_lost vdd_pfd 0 pfd")

    # pump switch stand-ins and wire loads
    for node in ("up", "upb", "dn", "dnb"):
        for k in range(3):
            lines.append(f"xl_{node}{k} {node} 0 0 logic logic open_{node}{k} sky130_fd_sc_hd__inv_2")
        lines.append(f"cw_{node} {node} 0 20f")
    for node in ("near", "ref_lost"):
        lines.append(f"xl_{node} {node} 0 0 logic logic open_{node} sky130_fd_sc_hd__inv_1")
        lines.append(f"cw_{node} {node} 0 10f")

    lines.append(".option method=trap abstol=1e-10 klu")
    lines.append(f".tran {PFD_STEP_S:.3e} {stop:.6e} 0 {PFD_STEP_S:.3e}")
    lines.append(".save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(near) v(ref_lost) i(vi_pfd)")
    return "\n".join(lines)


def run_pfd(sim, name, ref_rises, fb_rises, stop, arm_switch, power_window=None):
    circuit = pfd_deck(sim, ref_rises, fb_rises, stop, arm_switch)
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(near) v(ref_lost)"]
    if power_window:
        start, end = power_window
        control.append(f"meas tran i_pfd avg i(vi_pfd) from={start:.6e} to={end:.6e}")
    result = sim.run(name, circuit, "\n".join(control))
    return result, read_table(sim.path(f"{name}.txt"))


def pfd_sweep(sim, name="pfd_sweep", sweep=True):
    """every reference cycle gets its own phase error; widths, near and ref_lost are read per cycle"""
    errors_ps = [0] * ZERO_CYCLES
    if sweep:
        errors_ps += list(LINEAR_ERRORS_PS)
        for error in NEAR_SWEEP_PS:
            errors_ps += [error, -error]
    first = 2 * ARM_S
    ref_rises = [first + k * PFD_PERIOD_S for k in range(len(errors_ps))]
    fb_rises = [r + e * 1e-12 for r, e in zip(ref_rises, errors_ps)]
    stop = ref_rises[-1] + PFD_PERIOD_S
    zero_window = (ref_rises[2], ref_rises[ZERO_CYCLES])
    result, waves = run_pfd(sim, name, ref_rises, fb_rises, stop, step(0, ARM_S, 1), zero_window)
    return errors_ps, result, waves


def pfd_cycles(sim, waves):
    vdd = sim.corner.vdd
    t = waves["time"]
    half = vdd / 2
    ref = crossings(t, waves["v(ref)"], half)
    fb = crossings(t, waves["v(fb)"], half)
    if len(ref) != len(fb):
        raise SimulationError(f"{len(ref)} ref edges and {len(fb)} fb edges")
    up = pulses(t, waves["v(up)"], half)
    dn = pulses(t, waves["v(dn)"], half)
    cycles = []
    for r, f in zip(ref, fb):
        start = min(r, f)
        cycles.append({
            "ref": r,
            "error": f - r,
            "up": width_near(up, start, 1e-9),
            "dn": width_near(dn, start, 1e-9),
            "near": np.interp(r + 0.75 * PFD_PERIOD_S, t, waves["v(near)"]) > half,
        })
    return cycles


def output_skew(t, true_wave, complement_wave, threshold):
    """largest time between a true output's crossing and its complement's opposite crossing"""
    rises = crossings(t, true_wave, threshold, "rise")
    falls = crossings(t, true_wave, threshold, "fall")
    complement_falls = crossings(t, complement_wave, threshold, "fall")
    complement_rises = crossings(t, complement_wave, threshold, "rise")
    if not len(rises) or len(rises) != len(complement_falls) or len(falls) != len(complement_rises):
        raise SimulationError("outputs and complements do not switch together")
    return max(np.max(np.abs(rises - complement_falls)), np.max(np.abs(falls - complement_rises)))


def near_threshold(errors_ps, flags, sign):
    """midpoint between the largest error that keeps near and the smallest that drops it, on one side"""
    side = [(abs(e), flag) for e, flag in zip(errors_ps, flags) if e * sign > 0]
    side.sort()
    kept = [e for e, flag in side if flag]
    dropped = [e for e, flag in side if not flag]
    if not kept or not dropped:
        raise SimulationError("near did not change inside the sweep")
    if max(kept) > min(dropped):
        raise SimulationError(f"near is not monotonic: kept at {max(kept):.0f} ps, dropped at {min(dropped):.0f} ps")
    return sign * (max(kept) + min(dropped)) / 2


def pfd_reset_delay(sim):
    """overlap of the up and dn pulses at zero phase error, in seconds"""
    errors_ps, _, waves = pfd_sweep(sim, "pfd_zero", sweep=False)
    cycles = pfd_cycles(sim, waves)
    zero = [c for c, e in zip(cycles, errors_ps) if e == 0][2:]
    return float(np.mean([(c["up"] + c["dn"]) / 2 for c in zero]))


def pfd_figures(sim):
    vdd = sim.corner.vdd
    errors_ps, result, waves = pfd_sweep(sim)
    cycles = pfd_cycles(sim, waves)
    t = waves["time"]

    # zero error after the start-up cycles
    zero = [c for c, e in zip(cycles, errors_ps) if e == 0][2:]
    overlap = np.mean([(c["up"] + c["dn"]) / 2 for c in zero])
    offset = np.mean([c["up"] - c["dn"] for c in zero])
    if not all(c["near"] for c in zero):
        raise SimulationError("near is low at zero phase error")

    # net width against the measured phase error
    worst_gain = 0.0
    net_20 = {}
    for target in LINEAR_ERRORS_PS:
        chosen = [c for c, e in zip(cycles, errors_ps) if e == target]
        error = np.mean([c["error"] for c in chosen]) - np.mean([c["error"] for c in zero])
        net = np.mean([c["up"] - c["dn"] for c in chosen]) - offset
        worst_gain = max(worst_gain, abs(net / error - 1))
        if abs(target) == 20:
            net_20[target] = net

    # near against the error at the pins
    sweep = [(c["error"] * 1e12, c["near"]) for c, e in zip(cycles, errors_ps) if abs(e) >= NEAR_SWEEP_PS[0]]
    lag = near_threshold([s[0] for s in sweep], [s[1] for s in sweep], 1)
    lead = near_threshold([s[0] for s in sweep], [s[1] for s in sweep], -1)

    lost = waves["v(ref_lost)"][t > 1.5 * ARM_S]
    return {
        "pfd_reset_delay_ps": overlap * 1e12,
        "pfd_offset_ps": offset * 1e12,
        "pfd_net_width_20ps_ps": net_20[20] * 1e12,
        "pfd_net_width_minus_20ps_ps": net_20[-20] * 1e12,
        "pfd_gain_error_pct": worst_gain * 100,
        "pfd_up_skew_ps": output_skew(t, waves["v(up)"], waves["v(upb)"], vdd / 2) * 1e12,
        "pfd_dn_skew_ps": output_skew(t, waves["v(dn)"], waves["v(dnb)"], vdd / 2) * 1e12,
        "near_threshold_ps": min(lag, -lead),
        "near_threshold_lag_ps": lag,
        "near_threshold_lead_ps": lead,
        "pfd_false_lost": float(np.max(lost) > vdd / 2),
        # the PFD deck runs at 333 MHz, so its switching power is scaled to the 50 MHz reference
        "pfd_power_uw": result["i_pfd"] * vdd * 1e6 * PFD_PERIOD_S / T_REF_S,
    }


def ref_lost_figures(sim):
    """the reference stops after a few cycles while fb runs on; arm drops at the end"""
    vdd = sim.corner.vdd
    first = 2 * ARM_S
    ref_rises = [first + k * PFD_PERIOD_S for k in range(2)]
    fb_rises = [first + k * PFD_PERIOD_S for k in range(6)]
    arm_low = fb_rises[-1] + PFD_PERIOD_S / 2
    stop = arm_low + 5e-9
    _, waves = run_pfd(sim, "pfd_ref_lost", ref_rises, fb_rises, stop,
                       step(0, ARM_S, 1) + [(arm_low, 1), (arm_low + EDGE_S, 0)])
    t = waves["time"]
    half = vdd / 2
    fb = crossings(t, waves["v(fb)"], half)
    if len(fb) != len(fb_rises):
        raise SimulationError(f"{len(fb)} fb edges, {len(fb_rises)} sent")
    second = fb[len(ref_rises) + 1]

    # pump off once both up and dn are below a tenth of the rail after the second lone fb edge
    off_level = 0.1 * vdd
    sets = crossings(t, waves["v(ref_lost)"], half, "rise")
    clears = crossings(t, waves["v(ref_lost)"], half, "fall")
    dn_falls = crossings(t, waves["v(dn)"], off_level, "fall")
    dn_falls = dn_falls[dn_falls > fb[len(ref_rises)]]
    if len(sets) != 1 or not len(dn_falls):
        raise SimulationError(f"ref_lost rose {len(sets)} times and dn fell {len(dn_falls)} times after the reference stopped")
    if not (len(clears) == 1 and arm_low < clears[0] < arm_low + 2e-9):
        raise SimulationError("arm did not clear ref_lost")
    up_late = t[(waves["v(up)"] > off_level) & (t > second)]
    pump_off = max(dn_falls[0], up_late[-1] if len(up_late) else second)

    held = (t > pump_off + SETTLED_S) & (t < arm_low)
    if np.count_nonzero(held) < 10:
        raise SimulationError("the pump did not stay off before arm dropped")
    return {
        "ref_lost_delay_ps": (pump_off - second) * 1e12,
        "ref_lost_set_ps": (sets[0] - second) * 1e12,
        "ref_lost_up_pct": 100 * float(np.max(waves["v(up)"][held])) / vdd,
        "ref_lost_dn_pct": 100 * float(np.max(waves["v(dn)"][held])) / vdd,
    }


# dividers

def divider_codes(n):
    m = n // 2
    return [(m % 8 >> k) & 1 for k in range(3)], n % 2


def code_switches(schedule):
    """switch points (time, level) of m0, m1, m2 and odd for a schedule of (time, n), the first at 0"""
    if not schedule or schedule[0][0] != 0:
        raise ValueError("a divider schedule starts at time 0")
    inputs = [[] for _ in range(4)]
    for time, n in schedule:
        bits, odd = divider_codes(n)
        for points, level in zip(inputs, bits + [odd]):
            if not points:
                points += [(0.0, level)]
            elif points[-1][1] != level:
                points += [(time, points[-1][1]), (time + EDGE_S, level)]
    return inputs


def divider_deck(sim, clocks, stop, step_s, schedule=None, max_step_s=None, bypass=False, periods=None):
    """one divider pair per entry of clocks, {n: frequency}; each pair has its own clock driver and
    supplies. A schedule of (time, n) drives the codes of a single pair instead, and periods, the
    clock period of each cycle, replace its fixed frequency."""
    vdd = sim.corner.vdd
    lines = ["vrail rail 0 {vdd}", "vlogic logic 0 {vdd}"]
    lines += logic_input("rstb", "rstb_in", vdd, switch=step(0, RELEASE_S - 0.1e-9, 1))
    for n, frequency in clocks.items():
        period = 1 / frequency
        bits, odd = divider_codes(n)
        # each pair has its own divider rail filter, with the clock driver on it as the fb tap is placed
        lines.append(f"xvdivf_{n} rail vdiv{n} 0 vdivf")
        lines.append(f"vi_div23_{n} vdiv{n} vdd_div23_{n} 0")
        lines.append(f"vi_divm_{n} vdiv{n} vdd_divm_{n} 0")
        if periods is None:
            rises = np.arange(period / 2, stop, period)
            clock = pulse_source(f"clk{n}", f"clk{n}", rises, period / 2, stop, vdd)
        else:
            rises = np.cumsum(periods) - np.asarray(periods) / 2
            clock = pulse_source(f"clk{n}", f"clk{n}", rises, np.asarray(periods) / 2, stop, vdd)
        lines += [line.replace(" logic logic ", f" vdiv{n} vdiv{n} ") for line in clock]
        lines.append(f"xs_rstb{n} rstb_in 0 0 logic logic rstb{n} sky130_fd_sc_hd__buf_2")
        if schedule:
            switches = code_switches(schedule)
            for k in range(3):
                lines += logic_input(f"m{k}_{n}", f"m{k}_{n}", vdd, switch=switches[k] + [(stop, switches[k][-1][1])])
            lines += logic_input(f"odd{n}", f"odd{n}", vdd, switch=switches[3] + [(stop, switches[3][-1][1])])
        else:
            for k, bit in enumerate(bits):
                lines += logic_input(f"m{k}_{n}", f"m{k}_{n}", vdd, level=bit)
            lines += logic_input(f"odd{n}", f"odd{n}", vdd, level=odd)
        lines.append(f"x23_{n} clk{n} swallow{n} rstb{n} div2_{n} vdd_div23_{n} 0 div23")
        lines.append(f"xm_{n} div2_{n} m0_{n} m1_{n} m2_{n} odd{n} rstb{n} fb{n} swallow{n} vdd_divm_{n} 0 divm")

        # pfd clock inputs as fb load, plus wire loads
        for k in range(2):
            lines.append(f"xl_fb{n}_{k} fb{n} 0 0 0 0 logic logic open_fb{n}_{k} sky130_fd_sc_hd__dfrtp_1")
        lines.append(f"cw_fb{n} fb{n} 0 20f")
        lines.append(f"cw_div2_{n} div2_{n} 0 10f")
        lines.append(f"cw_swallow{n} swallow{n} 0 10f")
    lines.append(".option method=trap abstol=1e-10 klu" + " bypass=1" * bypass)
    lines.append(f".tran {step_s:.4e} {stop:.6e} 0 {max_step_s or step_s:.4e}")
    saved = [f"v(clk{n}) v(fb{n}) v(vdiv{n}) i(vi_div23_{n}) i(vi_divm_{n})" for n in clocks]
    saved.append("v(rail)")
    lines.append(f".save v(rstb{next(iter(clocks))}) " + " ".join(saved))
    return "\n".join(lines)


def run_dividers(sim, name, clocks, stop, step_s, power_from=None, schedule=None, max_step_s=None, bypass=False,
                 periods=None):
    circuit = divider_deck(sim, clocks, stop, step_s, schedule, max_step_s, bypass, periods)
    vectors = " ".join(f"v(clk{n}) v(fb{n})" for n in clocks)
    control = ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(rstb{next(iter(clocks))}) {vectors}"]
    if power_from is not None:
        for n in clocks:
            for cell in ("div23", "divm"):
                control.append(f"meas tran i_{cell}_{n} avg i(vi_{cell}_{n}) from={power_from:.6e} to={stop:.6e}")
            control.append(f"meas tran vdiv_{n} avg v(vdiv{n}) from={power_from:.6e} to={stop:.6e}")
        control.append(f"meas tran rail_level avg v(rail) from={power_from:.6e} to={stop:.6e}")
    result = sim.run(name, circuit, "\n".join(control))
    return result, read_table(sim.path(f"{name}.txt"))


def release_edges(sim, waves, clocks, need_fb=True):
    """per divider, the clk and fb rises after rstb release"""
    vdd = sim.corner.vdd
    t = waves["time"]
    release = crossings(t, waves[f"v(rstb{next(iter(clocks))})"], vdd / 2)
    if len(release) != 1:
        raise SimulationError("rstb did not rise once")
    found = {}
    for n in clocks:
        clk = crossings(t, waves[f"v(clk{n})"], vdd / 2)
        fb = crossings(t, waves[f"v(fb{n})"], vdd / 2)
        fb = fb[fb > release[0]]
        if need_fb and not len(fb):
            raise SimulationError(f"no fb edge for N = {n}")
        found[n] = (clk[clk > release[0]], fb)
    return found


def count_errors(clk, fb, n, periods):
    """input cycles per fb period minus n for the first periods fb periods; a missing fb edge fails"""
    clk, fb = np.asarray(clk, dtype=float), np.asarray(fb, dtype=float)
    if n < 1 or periods < 1:
        raise ValueError("n and periods must be positive")
    if len(fb) < periods + 1:
        raise SimulationError(f"{len(fb)} fb edges for N = {n}, {periods + 1} needed")
    return [int(np.count_nonzero((clk >= a) & (clk < b))) - n for a, b in zip(fb[:periods], fb[1:periods + 1])]


def worst_count(errors):
    """the count error of largest size, the first of equal sizes"""
    if not len(errors):
        raise ValueError("no count errors")
    return max(errors, key=abs)


def count_schedule(frequency):
    """clock period of every cycle, (time, n) for each N of DIVIDE_BY, the judged window of each and the
    stop time. The clock runs at SLOW_CLOCK_HZ through the release and the first fb edge, so that the
    launching edge is known, and at frequency after that. A period is judged once it starts
    SAMPLE_CYCLES after its code changed, so the counter has sampled the new code, and each window
    closes after one such period in any alignment."""
    slow_cycles = int(np.ceil(RELEASE_S * SLOW_CLOCK_HZ)) + DIVIDE_BY[0] + 3
    time = slow_cycles / SLOW_CLOCK_HZ
    period = 1 / frequency
    schedule, windows = [(0.0, DIVIDE_BY[0])], []
    previous = DIVIDE_BY[0]
    for n in DIVIDE_BY:
        if n != DIVIDE_BY[0]:
            schedule.append((time, n))
        opens = time + SAMPLE_CYCLES * period
        time = opens + (max(previous, n) + n + 1) * period
        windows.append((opens, time))
        previous = n
    cycles = int(round((time - slow_cycles / SLOW_CLOCK_HZ) * frequency))
    periods = [1 / SLOW_CLOCK_HZ] * slow_cycles + [period] * cycles
    return periods, schedule, windows, time


def scheduled_counts(clk, fb, windows):
    """{n: count errors of the whole fb periods inside its window}; a window with none fails"""
    errors = {}
    for n, (opens, closes) in zip(DIVIDE_BY, windows):
        inside = fb[(fb >= opens) & (fb <= closes)]
        errors[n] = count_errors(clk, inside, n, max(len(inside) - 1, 1))
    return errors


def count_run(sim, frequency):
    """one divider pair through every N; {n: count errors}, the first fb edge's launch (the clk rises
    before it) and delay, and the result"""
    periods, schedule, windows, stop = count_schedule(frequency)
    n = DIVIDE_BY[0]
    result, waves = run_dividers(sim, "divider_count", {n: frequency}, stop, 1 / frequency / 50,
                                 power_from=windows[-1][0], schedule=schedule,
                                 max_step_s=1 / frequency / COUNT_STEPS, bypass=BYPASS, periods=periods)
    clk, fb = release_edges(sim, waves, {n: frequency})[n]
    launch = int(np.count_nonzero(clk < fb[0]))
    if fb[0] > windows[0][0] - SAMPLE_CYCLES / frequency:
        raise SimulationError("the first fb edge came after the slow clock")
    return scheduled_counts(clk, fb, windows), launch, fb[0] - clk[launch - 1], result


def speed_segments(frequencies):
    """clock period of every cycle and the (start, end) of each frequency's segment: the first holds
    the release and the first fb edge, and each holds one whole period in any alignment"""
    periods, segments = [], []
    time = 0.0
    for index, frequency in enumerate(frequencies):
        cycles = 2 * SPEED_N + 2
        if index == 0:
            cycles += int(np.ceil(RELEASE_S * frequency)) + SPEED_N + 2
        periods += [1 / frequency] * cycles
        segments.append((time, time + cycles / frequency))
        time += cycles / frequency
    return periods, segments


def speed_counts(clk, fb, segments):
    """count errors of the whole fb periods inside each segment, until the first segment that fails"""
    results = []
    for start, end in segments:
        inside = fb[(fb >= start) & (fb <= end)]
        if len(inside) < 2:
            results.append(None)
            break
        errors = count_errors(clk, inside, SPEED_N, len(inside) - 1)
        results.append(errors)
        if any(errors):
            break
    return results


def top_speed(sim, fastest_hz, ratios=SPEED_RATIOS):
    """highest trial frequency at which N = SPEED_N counts, every lower one passing; 0 if none"""
    frequencies = [ratio * fastest_hz for ratio in ratios]
    periods, segments = speed_segments(frequencies)
    stop = segments[-1][1]
    clocks = {SPEED_N: frequencies[0]}
    _, waves = run_dividers(sim, "divider_speed", clocks, stop, 1 / max(frequencies) / 50,
                            max_step_s=1 / max(frequencies) / COUNT_STEPS, bypass=BYPASS, periods=periods)
    clk, fb = release_edges(sim, waves, clocks, need_fb=False)[SPEED_N]
    passed = 0.0
    for frequency, errors in zip(frequencies, speed_counts(clk, fb, segments)):
        if errors is None or any(errors):
            break
        passed = frequency
    return passed


def dac_top(sim):
    """dacout in V at the top code, enabled and unloaded but for its wire"""
    vdd = sim.corner.vdd
    levels = {f"code{k}": 1 for k in range(6)}
    levels["dac_en"] = 1
    lines = decks.supply_lines(vdd) + decks.logic_lines(vdd, levels)
    lines.append("xdac code0 code1 code2 code3 code4 code5 dac_en dacout vdd_dac 0 dac")
    lines.append(f"cwire dacout 0 {decks.WIRE_F}")
    result = sim.run("dac_top", "\n".join(lines), "op\nlet dac_top = v(dacout)\nprint dac_top")
    return result["dac_top"]


def ring_fastest(sim):
    """ring frequency in Hz in band 0 with vctrl at the dac's top code, through the regulator"""
    top = dac_top(sim)
    frequencies = decks.ring_run(sim, "ring_fastest", [(0, top, RING_SETTLE_S, RING_READ_S)], 3e9)
    return frequencies[0], top


def divider_figures(sim):
    vdd = sim.corner.vdd
    figures = {}

    # every N in turn, the first fb edge launched by a slow clock so its delay stays inside one period
    errors, launch, delay, result = count_run(sim, COUNT_CLOCK_HZ)
    figures[f"first_edge_cycles_n{DIVIDE_BY[0]}"] = launch
    figures["fb_delay_ps"] = delay * 1e12
    for n in DIVIDE_BY:
        figures[f"count_error_n{n}"] = worst_count(errors[n])
    last = DIVIDE_BY[-1]
    figures[f"div23_power_n{last}_uw"] = result[f"i_div23_{DIVIDE_BY[0]}"] * vdd * 1e6
    figures[f"divm_power_n{last}_uw"] = result[f"i_divm_{DIVIDE_BY[0]}"] * vdd * 1e6
    figures[f"vdiv_drop_n{last}_mv"] = (result["rail_level"] - result[f"vdiv_{DIVIDE_BY[0]}"]) * 1e3

    # top speed against the ring's fastest
    fastest, top = ring_fastest(sim)
    speed = top_speed(sim, fastest)
    figures["ring_fastest_mhz"] = fastest / 1e6
    figures["ring_fastest_vctrl_v"] = top
    figures["top_speed_mhz"] = speed / 1e6
    figures["speed_margin_mhz"] = (speed - fastest) / 1e6
    return figures


def measure(sim):
    figures = pfd_figures(sim)
    figures.update(ref_lost_figures(sim))
    figures.update(divider_figures(sim))
    figures["cpu_s"] = sim.cpu_seconds

    # one count_error for each N, judged by the divider_count row
    pairs = list(figures.items())
    pairs += [("count_error", value) for key, value in figures.items() if key.startswith("count_error_n")]
    return pairs
