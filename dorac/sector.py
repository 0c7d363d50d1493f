import numpy as np

from dorac.measure import crossings
from dorac.spice import SimulationError, read_table

EDGE_S = 50e-12
VREG = 1.2
ENABLE_S = 1e-9
SETTLE_S = 20e-9
EDGE_SETTLE_S = 30e-9
WINDOW_CYCLES = 6

RIPPLE_V = 0.05
RIPPLE_HALF_PERIOD_S = 6.25e-9
BEFORE_STEP_S = 5e-9

COIL_L = 14.6e-9
COIL_SHUNT_C = 60e-15
COIL_SHUNT_R = 100.0
COIL_Q_FREQUENCY = 600e6
COIL_Q = (10, 11, 12)
NOMINAL_Q = 11

STOP_S = 200e-9
STANDBY_RUN_S = 80e-9
LEVEL_TOLERANCE_V = 10e-3
BYPASS_DROP_RATIO = 2.2
RESONANT_DROP_V = 0.05

MODES = {"resonant": (0, 1), "bypass": (1, 0)}
COILS = (1, 2)
SUPPLIES = ("sbuf", "vclkf", "coilsw", "local", "tap", "ls")


def coil_q(resistance, frequency=COIL_Q_FREQUENCY):
    """Q of the coil model at frequency with its far end grounded"""
    w = 2 * np.pi * frequency
    series = resistance + 1j * w * COIL_L
    shunt = COIL_SHUNT_R + 1 / (1j * w * COIL_SHUNT_C)
    z = series * shunt / (series + shunt)
    return float(z.imag / z.real)


def coil_resistance(q, frequency=COIL_Q_FREQUENCY):
    """series resistance that gives the coil model a Q of q"""
    if not np.isfinite(q) or q <= 0:
        raise ValueError(f"coil Q {q} is not a positive number")
    low, high = 1e-3, 1e3
    if not coil_q(high, frequency) < q < coil_q(low, frequency):
        raise ValueError(f"coil Q {q} is out of the model's reach")
    for _ in range(80):
        middle = np.sqrt(low * high)
        if coil_q(middle, frequency) > q:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def logic_input(name, node, vdd, levels):
    """a 1.8 V logic input through a kit buffer, fixed (a number) or as (time, level) pairs"""
    if np.ndim(levels) == 0:
        source = f"vs_{name} s_{name} 0 {levels * vdd:.4f}"
    else:
        text = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in levels)
        source = f"vs_{name} s_{name} 0 pwl({text})"
    return [source, f"xs_{name} s_{name} 0 0 logic logic {node} sky130_fd_sc_hd__buf_2"]


def switching(t, level):
    """(time, level) pairs of a logic input that goes to level at t"""
    return [(t, 1 - level), (t + EDGE_S, level)]


def sector_deck(sim, frequency, mode, stop, max_step, rail_step_at=None, start=None, q=NOMINAL_Q,
                en=None, coil_on=None):
    vdd = sim.corner.vdd
    period = 1 / frequency
    strong, coil_level = MODES[mode]
    if en is None:
        en = [(0, 0)] + switching(ENABLE_S, 1)
    if coil_on is None:
        coil_on = coil_level

    if rail_step_at is None:
        rail = f"vrail rail 0 {vdd:.4f}"
    else:
        rail = (f"vrail rail 0 pwl(0 {vdd:.4f} {rail_step_at:.6e} {vdd:.4f} "
                f"{rail_step_at + EDGE_S:.6e} {vdd + RIPPLE_V:.4f})")
    lines = [rail, f"vlogic logic 0 {vdd:.4f}", f"vreg vreg 0 {VREG:.4f}"]
    lines += [f"vi_{pin} rail vdd_{pin} 0" for pin in SUPPLIES]

    # ring output into the level shifter, which has its own filter
    high = period / 2 - EDGE_S
    lines += [f"vs_clock s_clock 0 pulse(0 {VREG:.4f} 0 {EDGE_S:.3e} {EDGE_S:.3e} {high:.6e} {period:.6e})",
              "xs_clock s_clock 0 0 vreg vreg ring_out sky130_fd_sc_hd__clkinv_1",
              "xvclkf_ls vdd_ls vclk_ls 0 vclkf",
              "xls ring_out ls_en clk vreg vclk_ls 0 ls",
              "cw_clk clk 0 20f"]
    lines += logic_input("ls_en", "ls_en", vdd, 1)
    lines += logic_input("en", "en", vdd, en)
    lines += logic_input("strong", "strong", vdd, strong)
    lines += logic_input("coil_on", "coil_on", vdd, coil_on)

    # sector with a divider input on the tap
    lines += [f"xsector clk strong en coil_on grid fbtap vdd_sbuf vdd_vclkf vdd_coilsw vdd_local vdd_tap 0 sector "
              f"coil_r={coil_resistance(q):.5f}",
              "xl_tap fbtap 0 0 logic logic open_tap sky130_fd_sc_hd__inv_2",
              "cw_tap fbtap 0 15f"]

    if start:
        lines.append(".ic " + " ".join(f"v({node})={level:.5f}" for node, level in start.items()))
    lines.append(".option method=trap klu")
    lines.append(f".tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}")
    return "\n".join(lines)


SWITCH_CURRENT = "@m.xsector.xcoilsw{}.xmsw.msky130_fd_pr__nfet_01v8_lvt[id]"
PROBES = (["v(grid)", "v(rail)", "v(s_clock)", "v(ring_out)", "v(en)", "v(coil_on)", "v(fbtap)", "v(xsector.vclk)",
           "v(xsector.xsbuf.small_pg)", "v(xsector.mid)", "v(vclk_ls)", "v(xsector.coil_gate)", "v(xsector.damp_on)"]
          + [f"i(vi_{pin})" for pin in SUPPLIES]
          + [f"v(xsector.coil{k})" for k in COILS]
          + [f"l.xsector.xcoil{k}.l1#branch" for k in COILS]
          + [f"@r.xsector.xrdamp{k}.rbody[i]" for k in COILS]
          + [SWITCH_CURRENT.format(k) for k in COILS])


def run_sector(sim, name, frequency, mode, stop, max_step, **options):
    circuit = sector_deck(sim, frequency, mode, stop, max_step, **options)
    control = ["save " + " ".join(PROBES), "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt " + " ".join(PROBES)]
    sim.run(name, circuit, "\n".join(control), includes=("sector.spice",))
    waves = read_table(sim.path(f"{name}.txt"))
    missing = [probe for probe in PROBES if probe not in waves]
    if missing:
        raise SimulationError(f"{name}: no column for " + ", ".join(missing))
    return waves


def window(waves, start, end):
    t = waves["time"]
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 100:
        raise SimulationError(f"{np.count_nonzero(inside)} samples between {start:.3e} and {end:.3e} s")
    return {key: value[inside] for key, value in waves.items()}


def average(t, v):
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def least_swing(t, v, period):
    """smallest peak-to-peak value over the whole cycles in the record"""
    cycles = int((t[-1] - t[0]) / period)
    if cycles < 3:
        raise SimulationError(f"{cycles} cycles in the swing window")
    swings = []
    for k in range(cycles):
        inside = (t >= t[0] + k * period) & (t < t[0] + (k + 1) * period)
        swings.append(np.ptp(v[inside]))
    return float(min(swings))


def coil_power(waves):
    """power taken from the grid by both coil branches (coil, damping and switch) toward the midrail

    The inductor current less the damping current is what leaves the grid through a branch; the
    coil model's 60 fF end shunts carry a negligible share and are left out.
    """
    t = waves["time"]
    across = waves["v(grid)"] - waves["v(xsector.mid)"]
    total = 0.0
    for k in COILS:
        current = waves[f"l.xsector.xcoil{k}.l1#branch"] - waves[f"@r.xsector.xrdamp{k}.rbody[i]"]
        total += average(t, current * across)
    return total


def gate_levels(waves):
    """lowest and highest level of the driven switch gates and the damping nfet gates, the lowest coil end, and
    the largest current through either switch"""
    return {"gate_min": float(np.min(waves["v(xsector.coil_gate)"])),
            "gate_max": float(np.max(waves["v(xsector.coil_gate)"])),
            "damp_min": float(np.min(waves["v(xsector.damp_on)"])),
            "damp_max": float(np.max(waves["v(xsector.damp_on)"])),
            "coil_end_min": float(min(np.min(waves[f"v(xsector.coil{k})"]) for k in COILS)),
            "switch_peak": float(max(np.max(np.abs(waves[SWITCH_CURRENT.format(k)])) for k in COILS))}


def filter_capacitance(sim):
    """vclkf capacitance, resistance and corner from an ac run"""
    circuit = "\n".join([f"vrail rail 0 dc {sim.corner.vdd:.4f} ac 1",
                         "xvclkf rail vclk 0 vclkf",
                         ".ac dec 40 10k 1g"])
    control = ["run", "set wr_singlescale", "set wr_vecnames", "wrdata filter_ac.txt mag(v(vclk)) mag(i(vrail))"]
    sim.run("filter_ac", circuit, "\n".join(control), includes=())
    waves = read_table(sim.path("filter_ac.txt"))
    f, gain, current = waves["frequency"], waves["mag(v(vclk))"], waves["mag(i(vrail))"]
    below = np.flatnonzero(gain < 1 / np.sqrt(2))
    if not len(below) or below[0] == 0:
        raise SimulationError("vclkf response never drops 3 dB")
    k = below[0]
    corner = np.interp(1 / np.sqrt(2), [gain[k], gain[k - 1]], [f[k], f[k - 1]])

    # at 10 kHz the filter input current is the capacitor's alone
    capacitance = current[0] / (2 * np.pi * f[0])
    return {"capacitance": float(capacitance), "corner": float(corner),
            "resistance": float(1 / (2 * np.pi * corner * capacitance))}


def filter_level(tail, supply, node, vdd, filter_):
    """settled vclk of one filter from its supply current, less the charge its capacitor gave up"""
    t, v = tail["time"], tail[f"v({node})"]
    current = average(t, tail[f"i(vi_{supply})"]) - filter_["capacitance"] * (v[-1] - v[0]) / (t[-1] - t[0])
    return vdd - current * filter_["resistance"], current


def buffer_point(sim, frequency, mode, filter_, start, q=NOMINAL_Q):
    """grid swing, buffer current and coil power in steady running, the filters started at their loaded levels

    start holds the guessed levels of vclk, the level shifter's vclk and input, and the midrail. A run whose settled
    vclk lands more than LEVEL_TOLERANCE_V from its start is repeated from the settled levels.
    """
    vdd = sim.corner.vdd
    period = 1 / frequency
    span = WINDOW_CYCLES * period
    stop = ENABLE_S + SETTLE_S + span
    for attempt in range(3):
        name = f"{mode}_{frequency / 1e6:.0f}_q{q}" + (f"_{attempt}" if attempt else "")
        waves = run_sector(sim, name, frequency, mode, stop, period / 50, start=start, q=q)
        tail = window(waves, stop - span, stop)
        vclk, predriver_current = filter_level(tail, "vclkf", "xsector.vclk", vdd, filter_)
        vclk_ls, _ = filter_level(tail, "ls", "vclk_ls", vdd, filter_)
        settled = {"xsector.vclk": vclk, "vclk_ls": vclk_ls,
                   "xsector.mid": average(tail["time"], tail["v(xsector.mid)"]),
                   "ring_out": average(tail["time"], tail["v(ring_out)"])}
        if max(abs(vclk - start["xsector.vclk"]), abs(vclk_ls - start["vclk_ls"])) < LEVEL_TOLERANCE_V:
            break
        start = settled
    else:
        raise SimulationError(f"{name}: vclk does not settle to its start level")

    t = tail["time"]
    return {"swing": least_swing(t, tail["v(grid)"], period) / vdd,
            "current": average(t, tail["i(vi_sbuf)"]) + predriver_current,
            "coil_power": coil_power(tail), "drop": vdd - vclk, "levels": settled, **gate_levels(tail)}


def wrapped_delays(edges, reference, period):
    """edge times less the nearest reference cycle, unwrapped around their median"""
    phase = np.mod(edges - reference, period)
    centre = np.median(phase)
    return phase - period * np.round((phase - centre) / period)


def step_response(edges, reference, period, step_at, start, end):
    """peak-to-peak delay over [start, end] and the delay's slope before step_at, of edges against a reference"""
    edges = edges[(edges > start) & (edges < end)]
    if len(edges) < 0.9 * (end - start) / period:
        raise SimulationError(f"{len(edges)} edges in the {(end - start) * 1e9:.2f} ns shift window")
    delays = wrapped_delays(edges, reference, period)
    before = edges < step_at
    if np.count_nonzero(before) < 3:
        raise SimulationError("too few edges before the rail step")
    slope = np.polyfit(edges[before], delays[before], 1)[0]
    return float(np.ptp(delays)), float(slope)


def edge_shift(sim, levels, frequency=800e6):
    """grid and final pfet gate edges across a 50 mV rail step in resonant mode: peak-to-peak shift and drift"""
    period = 1 / frequency
    step_at = ENABLE_S + EDGE_SETTLE_S
    stop = step_at + RIPPLE_HALF_PERIOD_S + period
    waves = run_sector(sim, "edge_shift", frequency, "resonant", stop, period / 200, rail_step_at=step_at, start=levels)
    t = waves["time"]

    source = crossings(t, waves["v(s_clock)"], VREG / 2, "rise")
    if len(source) < 2:
        raise SimulationError("clock source edges missing")
    grid = crossings(t, waves["v(grid)"], waves["v(rail)"] / 2, "rise")
    gates = crossings(t, waves["v(xsector.xsbuf.small_pg)"], waves["v(xsector.vclk)"] / 2, "fall")
    start, end = step_at - BEFORE_STEP_S, step_at + RIPPLE_HALF_PERIOD_S
    return [step_response(edges, source[0], period, step_at, start, end) for edges in (grid, gates)]


def standby_entry(sim, levels, filter_, frequency=600e6):
    """resonant running, en low, the coil switches opened STOP_S later, then the grid held"""
    vdd = sim.corner.vdd
    period = 1 / frequency
    stop_at = ENABLE_S + 10e-9
    open_at = stop_at + STOP_S
    stop = open_at + STANDBY_RUN_S
    en = [(0, 0)] + switching(ENABLE_S, 1) + switching(stop_at, 0)
    coil_on = [(0, 1)] + switching(open_at, 0)
    waves = run_sector(sim, "standby", frequency, "resonant", stop, period / 20, start=levels, en=en, coil_on=coil_on)
    t = waves["time"]

    en_fall = crossings(t, waves["v(en)"], vdd / 2, "fall")
    coil_fall = crossings(t, waves["v(coil_on)"], vdd / 2, "fall")
    if len(en_fall) != 1 or len(coil_fall) != 1:
        raise SimulationError("en or coil_on did not fall exactly once")

    # tap activity from just after the stop to the end
    quiet = window(waves, en_fall[0] + 0.5e-9, stop)
    tap_edges = len(crossings(quiet["time"], quiet["v(fbtap)"], vdd / 2, "both"))

    # stopped with the switches closed, then held with them open
    stopped = window(waves, open_at - 50e-9, open_at)
    held = window(waves, stop - 10e-9, stop)
    figures = {"tap_edges_stopped": tap_edges,
               "tap_peak_stopped_v": float(np.max(quiet["v(fbtap)"])),
               "grid_stopped_v": average(stopped["time"], stopped["v(grid)"]),
               "grid_held_v": float(np.max(np.abs(held["v(grid)"])))}
    for label, part in (("stopped", stopped), ("held", held)):
        for pin in ("sbuf", "local", "tap"):
            figures[f"i_{pin}_{label}_ua"] = 1e6 * average(part["time"], part[f"i(vi_{pin})"])
        _, predrivers = filter_level(part, "vclkf", "xsector.vclk", vdd, filter_)
        figures[f"i_vclkf_{label}_ua"] = 1e6 * predrivers

    # coil current from the switch opening on
    after = window(waves, coil_fall[0] - 1e-9, stop)
    currents = [after[f"l.xsector.xcoil{k}.l1#branch"] for k in COILS]
    figures["coil_current_open_ma"] = 1e3 * float(max(np.max(np.abs(i)) for i in currents))
    settle = crossings(after["time"], after["v(grid)"], 0.1 * vdd, "fall")
    if not len(settle):
        raise SimulationError("the grid never fell below a tenth of the rail after the switches opened")
    figures["grid_fall_ns"] = 1e9 * float(settle[-1] - coil_fall[0])
    return figures


def scaled_levels(point, key, mode, frequency, vdd):
    """start levels for another point: the pre-driver drop scales with frequency and, from resonant to
    bypass mode, with the strong leg's pre-drivers (a guess, checked by buffer_point)"""
    ratio = frequency / key[1] * (BYPASS_DROP_RATIO if mode != key[0] else 1.0)
    levels = dict(point["levels"])
    levels["xsector.vclk"] = vdd - ratio * point["drop"]
    levels["vclk_ls"] = vdd - frequency / key[1] * (vdd - levels["vclk_ls"])
    return levels


def worst(points, key, pick):
    values = [point[key] for point in points]
    if not values:
        raise SimulationError(f"no points for {key}")
    return pick(values)


def measure(sim):
    vdd = sim.corner.vdd
    filter_ = filter_capacitance(sim)
    start = {"xsector.vclk": vdd - RESONANT_DROP_V, "vclk_ls": vdd, "xsector.mid": vdd / 2, "ring_out": VREG / 2}

    # every swing point at each coil Q, each started from the levels of the point before it
    points = {}
    previous = None
    for mode, frequency in (("resonant", 700e6), ("resonant", 800e6), ("resonant", 600e6), ("bypass", 700e6)):
        if previous:
            start = scaled_levels(points[previous], previous, mode, frequency, vdd)
        for q in (NOMINAL_Q,) + tuple(q for q in COIL_Q if q != NOMINAL_Q):
            points[mode, frequency, q] = buffer_point(sim, frequency, mode, filter_, start, q)
            start = points[mode, frequency, NOMINAL_Q]["levels"]
        previous = (mode, frequency, NOMINAL_Q)

    # coil loss where bypass mode runs
    low_bypass = buffer_point(sim, 500e6, "bypass", filter_,
                              scaled_levels(points[previous], previous, "bypass", 500e6, vdd))

    def swing(mode, frequency):
        return 100 * worst([points[mode, frequency, q] for q in COIL_Q], "swing", min)

    ratios = [points["resonant", 700e6, q]["current"] / points["bypass", 700e6, q]["current"] for q in COIL_Q]
    shift, drivers = edge_shift(sim, points["resonant", 800e6, NOMINAL_Q]["levels"])
    standby = standby_entry(sim, points["resonant", 600e6, NOMINAL_Q]["levels"], filter_)
    nominal = {mode: points[mode, 700e6, NOMINAL_Q] for mode in MODES}

    figures = {
        "current_ratio_pct": 100 * max(ratios),
        "swing_resonant_pct": swing("resonant", 700e6),
        "swing_bypass_pct": swing("bypass", 700e6),
        "swing_resonant_600_pct": swing("resonant", 600e6),
        "swing_resonant_800_pct": swing("resonant", 800e6),
        "sbuf_current_resonant_ma": 1e3 * nominal["resonant"]["current"],
        "sbuf_current_bypass_ma": 1e3 * nominal["bypass"]["current"],
        "coil_power_resonant_mw": 1e3 * nominal["resonant"]["coil_power"],
        "coil_power_bypass_mw": 1e3 * nominal["bypass"]["coil_power"],
        "coil_power_bypass_500_mw": 1e3 * low_bypass["coil_power"],
        "sbuf_current_bypass_500_ma": 1e3 * low_bypass["current"],
        "edge_shift_pp_ps": 1e12 * shift[0],
        "edge_shift_drivers_pp_ps": 1e12 * drivers[0],
        "edge_drift_ps_per_ns": 1e3 * abs(shift[1]),
        "edge_drift_drivers_ps_per_ns": 1e3 * abs(drivers[1]),
        "vclkf_drop_bypass_mv": 1e3 * nominal["bypass"]["drop"],
        "vclkf_corner_mhz": filter_["corner"] / 1e6,
        "vclkf_nf": filter_["capacitance"] * 1e9,
    }
    for q in COIL_Q:
        figures[f"swing_resonant_800_q{q}_pct"] = 100 * points["resonant", 800e6, q]["swing"]

    # driven gate levels over every running point of each mode
    running = {mode: [point for key, point in points.items() if key[0] == mode] for mode in MODES}
    running["bypass"].append(low_bypass)
    for mode, chosen in running.items():
        figures[f"coil_gate_{mode}_min_v"] = worst(chosen, "gate_min", min)
        figures[f"coil_gate_{mode}_max_v"] = worst(chosen, "gate_max", max)
        figures[f"damp_gate_{mode}_min_v"] = worst(chosen, "damp_min", min)
        figures[f"damp_gate_{mode}_max_v"] = worst(chosen, "damp_max", max)
    figures["coil_end_bypass_min_v"] = worst(running["bypass"], "coil_end_min", min)
    figures["switch_current_bypass_ma"] = 1e3 * worst(running["bypass"], "switch_peak", max)
    figures.update(standby)
    figures["cpu_s"] = sim.cpu_seconds
    return figures
