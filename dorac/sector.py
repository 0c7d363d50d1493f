import numpy as np

from dorac.measure import crossings
from dorac.spice import SimulationError, read_table

EDGE_S = 50e-12
VREG = 1.2
ENABLE_S = 1e-9
SETTLE_S = 30e-9
WINDOW_S = 10e-9

RIPPLE_V = 0.05
RIPPLE_HALF_PERIOD_S = 6.25e-9
BEFORE_STEP_S = 5e-9

MODES = {"resonant": (0, 1), "bypass": (1, 0)}


def logic_input(name, node, vdd, level=None, switch=None):
    """a 1.8 V logic input through a kit buffer, either fixed or switching once"""
    if switch is None:
        source = f"vs_{name} s_{name} 0 {level * vdd:.4f}"
    else:
        text = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in switch)
        source = f"vs_{name} s_{name} 0 pwl({text})"
    return [source, f"xs_{name} s_{name} 0 0 logic logic {node} sky130_fd_sc_hd__buf_2"]


def sector_deck(sim, frequency, mode, stop, max_step, rail_step_at=None, start=None):
    vdd = sim.corner.vdd
    period = 1 / frequency
    strong, coil_on = MODES[mode]

    if rail_step_at is None:
        rail = f"vrail rail 0 {vdd:.4f}"
    else:
        rail = (f"vrail rail 0 pwl(0 {vdd:.4f} {rail_step_at:.6e} {vdd:.4f} "
                f"{rail_step_at + EDGE_S:.6e} {vdd + RIPPLE_V:.4f})")
    lines = [rail, "vlogic logic 0 {:.4f}".format(vdd), "vreg vreg 0 {:.4f}".format(VREG)]
    for pin in ("sbuf", "vclkf", "coilsw", "local", "tap", "ls"):
        lines.append(f"vi_{pin} rail vdd_{pin} 0")

    # ring output into the level shifter, which has its own filter
    high = period / 2 - EDGE_S
    lines += [f"vs_clock s_clock 0 pulse(0 {VREG:.4f} 0 {EDGE_S:.3e} {EDGE_S:.3e} {high:.6e} {period:.6e})",
              "xs_clock s_clock 0 0 vreg vreg ring_out sky130_fd_sc_hd__clkinv_1",
              "xvclkf_ls vdd_ls vclk_ls 0 vclkf",
              "xls ring_out ls_en clk vreg vclk_ls 0 ls",
              "cw_clk clk 0 20f"]
    lines += logic_input("ls_en", "ls_en", vdd, level=1)
    lines += logic_input("en", "en", vdd, switch=[(0, 0), (ENABLE_S, 0), (ENABLE_S + EDGE_S, 1)])
    lines += logic_input("strong", "strong", vdd, level=strong)
    lines += logic_input("coil_on", "coil_on", vdd, level=coil_on)

    # sector with a divider input on the tap
    lines += ["xsector clk strong en coil_on grid fbtap vdd_sbuf vdd_vclkf vdd_coilsw vdd_local vdd_tap 0 sector",
              "xl_tap fbtap 0 0 logic logic open_tap sky130_fd_sc_hd__inv_2",
              "cw_tap fbtap 0 15f"]

    if start:
        lines.append(".ic " + " ".join(f"v({node})={level:.5f}" for node, level in start.items()))
    lines.append(".option method=trap")
    lines.append(f".tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}")
    return "\n".join(lines)


def run_sector(sim, name, frequency, mode, stop, max_step, rail_step_at=None, start=None):
    circuit = sector_deck(sim, frequency, mode, stop, max_step, rail_step_at, start)
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(grid) v(rail) v(s_clock) v(xsector.vclk) v(xsector.xsbuf.small_pg) "
               "i(vi_sbuf) i(vi_vclkf) v(xsector.mid) v(vclk_ls)"]
    sim.run(name, circuit, "\n".join(control), includes=("sector.spice",))
    return read_table(sim.path(f"{name}.txt"))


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


def filter_capacitance(sim):
    """vclkf capacitance and corner from an ac run, for the charge it gives up while vclk settles"""
    circuit = "\n".join(["vrail rail 0 dc {:.4f} ac 1".format(sim.corner.vdd),
                         "xvclkf rail vclk 0 vclkf",
                         ".ac dec 40 100k 1g"])
    control = ["run", "set wr_singlescale", "set wr_vecnames", "wrdata filter_ac.txt mag(v(vclk)) mag(i(vrail))"]
    sim.run("filter_ac", circuit, "\n".join(control), includes=())
    waves = read_table(sim.path("filter_ac.txt"))
    f, gain, current = waves["frequency"], waves["mag(v(vclk))"], waves["mag(i(vrail))"]
    below = np.flatnonzero(gain < 1 / np.sqrt(2))
    if not len(below) or below[0] == 0:
        raise SimulationError("vclkf response never drops 3 dB")
    k = below[0]
    corner = np.interp(1 / np.sqrt(2), [gain[k], gain[k - 1]], [f[k], f[k - 1]])

    # at 100 kHz the filter input current is the capacitor's alone
    capacitance = current[0] / (2 * np.pi * f[0])
    return float(capacitance), float(corner)


def buffer_point(sim, frequency, mode, capacitance, corner):
    """grid swing and sector buffer current in steady running"""
    name = f"{mode}_{frequency / 1e6:.0f}"
    period = 1 / frequency
    stop = ENABLE_S + SETTLE_S + WINDOW_S
    waves = run_sector(sim, name, frequency, mode, stop, period / 50)
    tail = window(waves, stop - WINDOW_S, stop)
    t = tail["time"]

    swing = least_swing(t, tail["v(grid)"], period) / sim.corner.vdd
    buffer_current = average(t, tail["i(vi_sbuf)"])

    # vclk is still settling toward its loaded level: count the charge the filter gives up
    vclk = tail["v(xsector.vclk)"]
    predriver_current = average(t, tail["i(vi_vclkf)"]) - capacitance * (vclk[-1] - vclk[0]) / (t[-1] - t[0])
    levels = {node: average(t, tail[f"v({node})"]) for node in ("vclk_ls", "xsector.mid")}
    levels["xsector.vclk"] = sim.corner.vdd - predriver_current / (2 * np.pi * corner * capacitance)
    return {"swing": swing, "current": buffer_current + predriver_current,
            "drop": sim.corner.vdd - levels["xsector.vclk"], "levels": levels}


def wrapped_delays(edges, reference, period):
    """edge times less the nearest reference cycle, unwrapped around their median"""
    phase = np.mod(edges - reference, period)
    centre = np.median(phase)
    return phase - period * np.round((phase - centre) / period)


def edge_shift(sim, levels, frequency=800e6):
    """peak-to-peak shift of grid rising edges across a 50 mV rail step, resonant mode"""
    period = 1 / frequency
    step_at = ENABLE_S + SETTLE_S
    stop = step_at + RIPPLE_HALF_PERIOD_S + period
    # the filters and the midrail start at their running levels, so the edges hold still before the step
    waves = run_sector(sim, "edge_shift", frequency, "resonant", stop, period / 200, rail_step_at=step_at, start=levels)
    t = waves["time"]
    start, end = step_at - BEFORE_STEP_S, step_at + RIPPLE_HALF_PERIOD_S

    source = crossings(t, waves["v(s_clock)"], VREG / 2, "rise")
    if len(source) < 2:
        raise SimulationError("clock source edges missing")
    grid = crossings(t, waves["v(grid)"], waves["v(rail)"] / 2, "rise")
    gates = crossings(t, waves["v(xsector.xsbuf.small_pg)"], waves["v(xsector.vclk)"] / 2, "fall")
    shifts = []
    for edges in (grid, gates):
        edges = edges[(edges > start) & (edges < end)]
        if len(edges) < 0.9 * (end - start) / period:
            raise SimulationError(f"{len(edges)} edges in the {(end - start) * 1e9:.2f} ns shift window")
        delays = wrapped_delays(edges, source[0], period)

        # the level shifter's self-bias still creeps before the step: take the line through the
        # edges before it away, so only the response to the step is counted
        before = edges < step_at
        if np.count_nonzero(before) < 3:
            raise SimulationError("too few edges before the rail step")
        slope, offset = np.polyfit(edges[before] - step_at, delays[before], 1)
        shifts.append(float(np.ptp(delays - slope * (edges - step_at) - offset)))
    return shifts


def measure(sim):
    capacitance, corner = filter_capacitance(sim)
    resonant = buffer_point(sim, 700e6, "resonant", capacitance, corner)
    bypass = buffer_point(sim, 700e6, "bypass", capacitance, corner)
    low = buffer_point(sim, 600e6, "resonant", capacitance, corner)
    high = buffer_point(sim, 800e6, "resonant", capacitance, corner)
    shift, driver_shift = edge_shift(sim, high["levels"])
    return {
        "current_ratio_pct": 100 * resonant["current"] / bypass["current"],
        "swing_resonant_pct": 100 * resonant["swing"],
        "swing_bypass_pct": 100 * bypass["swing"],
        "swing_resonant_600_pct": 100 * low["swing"],
        "swing_resonant_800_pct": 100 * high["swing"],
        "sbuf_current_resonant_ma": 1e3 * resonant["current"],
        "sbuf_current_bypass_ma": 1e3 * bypass["current"],
        "edge_shift_pp_ps": 1e12 * shift,
        "edge_shift_drivers_pp_ps": 1e12 * driver_shift,
        "vclkf_drop_bypass_mv": 1e3 * bypass["drop"],
        "vclkf_corner_mhz": corner / 1e6,
        "cpu_s": sim.cpu_seconds,
    }
