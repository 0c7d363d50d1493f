import numpy as np

from dorac.measure import crossings
from dorac.spice import SimulationError, read_table

F_REF_HZ = 50e6
T_REF_S = 1 / F_REF_HZ
EDGE_S = 50e-12
ARM_S = 30e-9

DIVIDE_BY = (8, 9, 12, 15, 16)
FB_PERIODS = 8
RELEASE_S = 5.25e-9
SLOW_CLOCK_HZ = 200e6

NEAR_SWEEP_PS = list(range(60, 300, 15))
LINEAR_ERRORS_PS = (10, -10, 20, -20, 40, -40)
ZERO_CYCLES = 6


def pulse_source(name, node, rises, width, stop, vdd):
    """kit inverter fed by a pwl source, so node rises at each of rises (plus the inverter delay)"""
    points = [(0.0, vdd)]
    for rise in rises:
        points += [(rise, vdd), (rise + EDGE_S, 0.0), (rise + width, 0.0), (rise + width + EDGE_S, vdd)]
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
    lines = ["vrail rail 0 {vdd}", "vi_pfd rail vdd_pfd 0", "vlogic logic 0 {vdd}"]
    lines += pulse_source("ref", "ref", ref_rises, T_REF_S / 2, stop, vdd)
    lines += pulse_source("fb", "fb", fb_rises, T_REF_S / 2, stop, vdd)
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

    lines.append(".option method=trap abstol=1e-10")
    lines.append(f".tran 20e-12 {stop:.6e} 0 20e-12")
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
    ref_rises = [first + k * T_REF_S for k in range(len(errors_ps))]
    fb_rises = [r + e * 1e-12 for r, e in zip(ref_rises, errors_ps)]
    stop = ref_rises[-1] + T_REF_S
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
            "near": np.interp(r + 0.75 * T_REF_S, t, waves["v(near)"]) > half,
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
        "pfd_power_uw": result["i_pfd"] * vdd * 1e6,
    }


def ref_lost_figures(sim):
    """the reference stops after a few cycles while fb runs on; arm drops at the end"""
    vdd = sim.corner.vdd
    first = 2 * ARM_S
    ref_rises = [first + k * T_REF_S for k in range(4)]
    fb_rises = [first + k * T_REF_S for k in range(8)]
    arm_low = fb_rises[-1] + T_REF_S / 2
    stop = arm_low + 5e-9
    _, waves = run_pfd(sim, "pfd_ref_lost", ref_rises, fb_rises, stop, step(0, ARM_S, 1) + [(arm_low, 1), (arm_low + EDGE_S, 0)])
    t = waves["time"]
    half = vdd / 2
    fb = crossings(t, waves["v(fb)"], half)
    lost = waves["v(ref_lost)"]
    sets = crossings(t, lost, half, "rise")
    clears = crossings(t, lost, half, "fall")
    second = fb[5]

    checks = {
        "set once": len(sets) == 1,
        "not before the second edge": len(sets) == 1 and sets[0] > second,
        "set within 1 ns": len(sets) == 1 and sets[0] < second + 1e-9,
        "cleared by arm": len(clears) == 1 and arm_low < clears[0] < arm_low + 2e-9,
    }
    if len(sets) == 1:
        held = (t > sets[0] + 1e-9) & (t < arm_low)
        checks["up and dn low"] = bool(np.all(waves["v(up)"][held] < 0.1 * vdd) and np.all(waves["v(dn)"][held] < 0.1 * vdd))
        checks["dn high before"] = bool(np.interp(second - 1e-9, t, waves["v(dn)"]) > half)
    failed = [name for name, ok in checks.items() if not ok]
    if failed:
        raise SimulationError("ref_lost check failed: " + ", ".join(failed))
    dn_stop = crossings(t, waves["v(dn)"], half, "fall")
    dn_stop = dn_stop[dn_stop > second]
    return {
        "ref_lost_ok": 1.0,
        "ref_lost_delay_ps": (sets[0] - second) * 1e12,
        "ref_lost_dn_stop_ps": (dn_stop[0] - second) * 1e12,
    }


# dividers

def divider_codes(n):
    m = n // 2
    return [(m % 8 >> k) & 1 for k in range(3)], n % 2


def divider_deck(sim, clocks, stop, step_s):
    """one divider pair per entry of clocks, {n: frequency}; each pair has its own clock driver and supplies"""
    vdd = sim.corner.vdd
    lines = ["vrail rail 0 {vdd}", "vlogic logic 0 {vdd}"]
    lines += logic_input("rstb", "rstb_in", vdd, switch=step(0, RELEASE_S - 0.1e-9, 1))
    for n, frequency in clocks.items():
        period = 1 / frequency
        bits, odd = divider_codes(n)
        lines.append(f"vi_div23_{n} rail vdd_div23_{n} 0")
        lines.append(f"vi_divm_{n} rail vdd_divm_{n} 0")
        rises = np.arange(period / 2, stop, period)
        lines += pulse_source(f"clk{n}", f"clk{n}", rises, period / 2, stop, vdd)
        lines.append(f"xs_rstb{n} rstb_in 0 0 logic logic rstb{n} sky130_fd_sc_hd__buf_2")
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
    lines.append(".option method=trap abstol=1e-10")
    lines.append(f".tran {step_s:.4e} {stop:.6e} 0 {step_s:.4e}")
    saved = [f"v(clk{n}) v(fb{n}) i(vi_div23_{n}) i(vi_divm_{n})" for n in clocks]
    lines.append(f".save v(rstb{next(iter(clocks))}) " + " ".join(saved))
    return "\n".join(lines)


def run_dividers(sim, name, clocks, stop, step_s, power_from=None):
    circuit = divider_deck(sim, clocks, stop, step_s)
    vectors = " ".join(f"v(clk{n}) v(fb{n})" for n in clocks)
    control = ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(rstb{next(iter(clocks))}) {vectors}"]
    if power_from is not None:
        for n in clocks:
            for cell in ("div23", "divm"):
                control.append(f"meas tran i_{cell}_{n} avg i(vi_{cell}_{n}) from={power_from:.6e} to={stop:.6e}")
    result = sim.run(name, circuit, "\n".join(control))
    return result, read_table(sim.path(f"{name}.txt"))


def release_edges(sim, waves, clocks):
    """per divider, the clk rises after rstb release and the first fb rise"""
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
        if not len(fb):
            raise SimulationError(f"no fb edge for N = {n}")
        found[n] = (clk[clk > release[0]], fb)
    return found


def divider_figures(sim):
    vdd = sim.corner.vdd
    figures = {}

    # first edge with a slow clock, so the fb delay stays inside one clk period
    slow = {n: SLOW_CLOCK_HZ for n in DIVIDE_BY}
    stop = RELEASE_S + (2 * max(DIVIDE_BY) + 4) / SLOW_CLOCK_HZ
    _, waves = run_dividers(sim, "divider_release", slow, stop, 1 / SLOW_CLOCK_HZ / 50)
    launch = {}
    for n, (clk, fb) in release_edges(sim, waves, slow).items():
        launch[n] = np.count_nonzero(clk < fb[0])
        figures[f"first_edge_cycles_n{n}"] = launch[n]

    # counts at speed, one deck per N, and the fb delay from the launching clk edge
    for n in DIVIDE_BY:
        frequency = 1e9 if n >= 15 else 800e6
        stop = RELEASE_S + (FB_PERIODS + 2) * n / frequency
        result, waves = run_dividers(sim, f"divider_count_n{n}", {n: frequency}, stop, 1 / frequency / 50,
                                     power_from=RELEASE_S + 2 * n / frequency)
        clk, fb = release_edges(sim, waves, {n: frequency})[n]
        if len(fb) < FB_PERIODS + 1:
            raise SimulationError(f"{len(fb)} fb edges for N = {n}, {FB_PERIODS + 1} needed")
        counts = [np.count_nonzero((clk >= a) & (clk < b)) - n for a, b in zip(fb[:-1], fb[1:])]
        figures[f"count_error_n{n}"] = max(counts, key=abs)
        figures[f"fb_delay_n{n}_ps"] = (fb[0] - clk[launch[n] - 1]) * 1e12
    figures["div23_power_uw"] = result["i_div23_16"] * vdd * 1e6
    figures["divm_power_uw"] = result["i_divm_16"] * vdd * 1e6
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
