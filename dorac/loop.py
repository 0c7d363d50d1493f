import bisect
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from dorac import characterise, decks, dividers, model, parameters_file, pump, ring
from dorac.measure import (crossings, filtered_rail, indexed_errors, largest_difference, launch_delays, level_drift,
                           mean_period, mean_power, period_means, phase_drift, phase_errors, rail_settling,
                           ripple_jitter, settled_error, window_mean)
from dorac.spice import KIT_CELL, SPICE_DIR, SimulationError, read_operating_point, read_table

N = 16
F_REF_HZ = 50e6
T_REF_S = 1 / F_REF_HZ
EDGE_S = 50e-12

# settling run and the whole run: preset codes, 2 ns of phase error
PHASE_ERROR_S = 2e-9
RELEASE_S = 3 * T_REF_S
RING_START_S = 5e-9
DAC_OFF_DELAY_S = T_REF_S
CYCLES = 150
WHOLE_RECORD = "whole_loop.json"
WHOLE_RETRY_STEPS = 60
SETTLING_CYCLES = 150
LAST = 40
SETTLING_STEP_S = T_REF_S / 40

# oscillator fit: a rising vctrl staircase in the chosen band around the model's locking vctrl
FIT_SPAN_V = 0.12
FIT_READ_PERIODS = 12
FIT_LEVELS = 5
FIT_RESIDUAL = 0.01
FIT_TABLE_POINTS = 13

# lock start on transistors
LOCK_RING_START_S = 0.5e-9
LOCK_RELEASE_S = T_REF_S / 2
LEAD_IN_S = 3 * T_REF_S
LEAD_IN_STEPS = 50
RESTART_PERIODS = 2
STEP_S = 300e-12
STEP_CYCLES = 10
STOP_CLEARANCE_S = 250e-12

# the lock start walks from 27 C to the corner's temperature in steps of at most this many degrees
START_STEP_C = 25.0

# ripple run; the rail is fed through SOURCE_OHM
RIPPLE_HZ = 80e6
RIPPLE_V = 0.05
RIPPLE_PERIODS = 8
RIPPLE_SKIPPED = 1
SOURCE_OHM = 0.1
LOCK_STEPS = 50
JITTER_STEPS = 200
DISPERSION_PERIODS = 12

# long control run outside CI: reference cycles from the restart, and the last of them that are averaged
LONG_CYCLES = 50
LONG_SETTLED = 20
QUIET_BEFORE_S = 1e-9

# whole run: a transient stops after POINT_LIMIT times the time points its largest steps would take
# (the runs that ended took 1.01 to 1.07 times), and after a probe of PROBE_PERIODS grid periods above
# ITERATIONS_PER_POINT
POINT_LIMIT = 2.5
PROBE_PERIODS = 8
ITERATIONS_PER_POINT = 15

PLL_SUPPLIES = ("cp", "lpf", "dac", "bias", "reg", "vclkf", "div")
SECTOR_BUFFER_SUPPLIES = ("sbuf", "sbuf_vclkf")
SECTOR_SUPPLIES = ("coilsw", "local")
SUPPLIES = PLL_SUPPLIES + SECTOR_BUFFER_SUPPLIES + SECTOR_SUPPLIES
SETTLING_SUPPLIES = ("cp", "lpf", "dac", "bias", "reg", "div")

# supply groups of the ripple split; logic stands for the code and enable buffers
SUPPLY_GROUPS = {
    "regulator_bias": ("reg", "bias"),
    "pump": ("cp",),
    "pfd_dividers_tap": ("div",),
    "sector": ("sbuf", "sbuf_vclkf", "coilsw", "local"),
    "rest": ("lpf", "dac", "vclkf", "logic"),
}
RIPPLED = SUPPLIES + ("logic",)

DORAC_PORTS = ("ref arm en_bias en_reg en_ring en_ls en_cp preset fast_lock dac_en "
               "code0 code1 code2 code3 code4 code5 icp0 icp1 icp2 icp3 band0 band1 band2 "
               "m0 m1 m2 odd div_rstb strong en_sbuf coil_on near ref_lost vctrl vreg fb grid "
               "vdd_cp vdd_lpf vdd_dac vdd_bias vdd_reg vdd_vclkf vdd_div "
               "vdd_sbuf vdd_sbuf_vclkf vdd_coilsw vdd_local 0").split()
SETTLING_PORTS = ("ref arm en_bias en_reg en_cp preset fast_lock dac_en code0 code1 code2 code3 code4 code5 "
                  "icp0 icp1 icp2 icp3 div_rstb near ref_lost vctrl vreg fb vdiv "
                  "vdd_cp vdd_lpf vdd_dac vdd_bias vdd_reg vdd_div 0").split()
INCLUDES = ("pll_core.spice", "sector.spice", "dorac.spice")
SETTLING_INCLUDES = ("pll_settling.spice",)
FILTER_NODE = "xdut.xcore.xlpf.nc1"
DIVIDER_PATHS = {"div23": "xdut.xcore.xdiv23", "divm": "xdut.xcore.xdivm"}
DIVIDER_LOAD_PERIODS = 2
DEVICE_PREFIX = "sky130_fd_pr__"
PUMP_BIAS_NODES = ("xdut.xcore.xcp.pbias", "xdut.xcore.xcp.vbn", "xdut.xcore.xcp.ncas")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def logic_sources(vdd, levels, edges, edge_s=EDGE_S):
    """codes and controls through kit buffers as the logic would drive them

    edges maps an input to its level at 0 and the time or times at which it toggles (None for none).
    Constant bits share one buffer for each level, to keep the device count of the whole-loop deck down.
    Returns the source lines and the node that drives each input.
    """
    lines = [f"vlogic logic 0 {vdd}"]
    for level in (0, 1):
        lines.append(f"vs_tie{level} s_tie{level} 0 {level * vdd:.4f}")
        lines.append(f"xb_tie{level} s_tie{level} 0 0 logic logic tie{level} sky130_fd_sc_hd__buf_2")
    nodes = {name: f"tie{level}" for name, level in levels.items()}

    for name, (start, switch_times) in edges.items():
        if switch_times is None:
            lines.append(f"vs_{name} s_{name} 0 {start * vdd:.4f}")
        else:
            lines.append(f"vs_{name} s_{name} 0 pwl({toggles(start * vdd, switch_times, edge_s, vdd)})")
        lines.append(f"xb_{name} s_{name} 0 0 logic logic {name} sky130_fd_sc_hd__buf_2")
        nodes[name] = name
    return "\n".join(lines), nodes


def toggles(level, switch_times, edge_s, vdd):
    """pwl points of a logic level that toggles at each of switch_times (one time or several)"""
    times = [switch_times] if np.isscalar(switch_times) else list(switch_times)
    if any(later - earlier <= edge_s for earlier, later in zip(times, times[1:])) or times[0] <= 0:
        raise ValueError("switch times must be positive and further apart than an edge")
    points = [f"0 {level:.4f}"]
    for time in times:
        points.append(f"{time:.4e} {level:.4f}")
        level = vdd - level
        points.append(f"{time + edge_s:.4e} {level:.4f}")
    return " ".join(points)


def code_levels(presets, n=N):
    levels = {}
    for k, bit in enumerate(bits(presets["band"], 3)):
        levels[f"band{k}"] = bit
    for k, bit in enumerate(bits(presets["dac_code"], 6)):
        levels[f"code{k}"] = bit
    for k, bit in enumerate(bits(presets["icp_code"], 4)):
        levels[f"icp{k}"] = bit
    for k, bit in enumerate(bits((n // 2) % 8, 3)):
        levels[f"m{k}"] = bit
    levels["odd"] = n % 2
    resonant = 1 if n >= 12 else 0
    levels.update(en_bias=1, en_reg=1, en_ls=1, en_sbuf=1, en_cp=1, coil_on=resonant, strong=1 - resonant, fast_lock=0)
    return levels


def reference_source(vdd, first_ref_s, edge_s=EDGE_S):
    """the source idles high so ref idles low; ref rises a kit inverter delay after first_ref_s"""
    if first_ref_s is None:
        return [f"vs_ref s_ref 0 {vdd}", "xb_ref s_ref 0 0 logic logic ref sky130_fd_sc_hd__inv_2"]
    return [f"vs_ref s_ref 0 pulse({vdd} 0 {first_ref_s:.6e} {edge_s:.6g} {edge_s:.6g} "
            f"{T_REF_S / 2 - edge_s:.4e} {T_REF_S:.4e})",
            "xb_ref s_ref 0 0 logic logic ref sky130_fd_sc_hd__inv_2"]


def grid_period(n=N):
    return 1 / (n * F_REF_HZ)


def grid_step(n=N, steps=LOCK_STEPS):
    return grid_period(n) / steps


def restart_lead(n=N):
    """time from a restart to the fb edge after it: the body nodes' kick and RESTART_PERIODS grid periods"""
    return RESTART_KICK_S + RESTART_PERIODS * grid_period(n)


# settling run: oscillator and dividers behavioural, fitted at the corner

def ring_fit(sim, band, centre_v, n=N):
    """grid frequency and ring current against vreg on the ring bench's chain, in the chosen band"""
    vctrls = [round(float(v), 4) for v in centre_v + np.linspace(-FIT_SPAN_V, FIT_SPAN_V, FIT_LEVELS)]
    start = ring.START_LEVEL_S
    read = FIT_READ_PERIODS * grid_period(n)
    stop = start + len(vctrls) * (ring.SETTLE_S + read)
    vctrl = f"vctrl vctrl 0 pwl({ring.staircase(vctrls, start, read)})"
    circuit = ring.chain(sim, band, vctrl).replace("xring vreg ", "vm_ring vreg vreg_ring 0\nxring vreg_ring ")
    if "vm_ring" not in circuit:
        raise SimulationError("ring supply meter not placed")
    step = ring.max_step(1.3 * n * F_REF_HZ * (1 + 3 * FIT_SPAN_V))
    control = [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", "set wr_singlescale", "set wr_vecnames",
               "wrdata loop_fit.txt v(ls_out) v(vreg) v(vclk) i(vm_ring)"]
    sim.run("loop_fit", circuit, "\n".join(control))
    table = read_table(sim.path("loop_fit.txt"))
    points = ring.read_points(table, ring.windows(len(vctrls), start, read))
    vreg = np.array([p["vreg"] for p in points])
    frequency = np.array([p["frequency"] for p in points])
    current = np.array([float(np.mean(table["i(vm_ring)"][p["keep"]])) for p in points])
    if np.any(np.diff(vreg) <= 0) or np.any(np.diff(frequency) <= 0):
        raise SimulationError("ring frequency or vreg does not rise with vctrl in the fit run")
    if np.any(current <= 0):
        raise SimulationError("the ring draws no current from vreg in the fit run")

    # quadratic in vreg; its residual at the measured points is the fit's own figure
    coefficients = np.polyfit(vreg, frequency, 2)
    residual = float(np.max(np.abs(np.polyval(coefficients, vreg) / frequency - 1)))
    if residual > FIT_RESIDUAL:
        raise SimulationError(f"the quadratic fit of frequency against vreg departs {100 * residual:.2f} %")
    target = n * F_REF_HZ
    if not frequency[0] < target < frequency[-1]:
        raise SimulationError(f"the fit run spans {frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz, "
                              f"not {target / 1e6:.0f} MHz")
    by_vctrl = np.polyfit(vctrls, frequency, 2)
    roots = [r.real for r in np.roots(by_vctrl - np.array([0, 0, target])) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if vctrls[0] <= r <= vctrls[-1]]
    if len(roots) != 1:
        raise SimulationError("no single locking vctrl inside the fit run")
    vctrl_lock = float(roots[0])
    return {
        "vctrl": np.array(vctrls),
        "vreg": vreg,
        "frequency": frequency,
        "current": current,
        "coefficients": coefficients,
        "residual": residual,
        "vctrl_lock": vctrl_lock,
        "vreg_lock": float(np.interp(vctrl_lock, vctrls, vreg)),
        "current_lock": float(np.interp(vctrl_lock, vctrls, current)),
    }


def osc_divider(vdd, fit, delay_s, n=N):
    """fb from the fitted tuning through vreg; the gate opens on the first oscillator fall after rstb,
    so the first fb edge follows a whole oscillator cycle as the divider's does"""
    vreg = np.linspace(fit["vreg"][0], fit["vreg"][-1], FIT_TABLE_POINTS)
    frequency = np.polyval(fit["coefficients"], vreg) / n
    current = ", ".join(f"{v:.5f}, {i:.5e}" for v, i in zip(fit["vreg"], fit["current"]))
    return "\n".join([
        ".subckt osc_divider vreg rstb fb vdd vss",
        f".model osc_table d_osc(cntl_array=[{' '.join(f'{v:.5f}' for v in vreg)}] "
        f"freq_array=[{' '.join(f'{f:.6e}' for f in frequency)}] duty_cycle=0.5 init_phase=0 "
        f"rise_delay={delay_s:.4e} fall_delay={delay_s:.4e})",
        f".model osc_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        ".model osc_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model osc_gate d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
        "fall_delay=1e-12)",
        ".model osc_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
        f".model osc_out dac_bridge(out_low=0 out_high={vdd:.4f} t_rise={EDGE_S:.0e} t_fall={EDGE_S:.0e})",
        "aosc vreg dosc osc_table",
        "ain [rstb] [drstb] osc_in",
        "ainv dosc doscb osc_inv",
        "agate drstb doscb null null dopen null osc_gate",
        "aand [dosc dopen] dfb osc_and",
        "aout [dfb] [fbraw] osc_out",
        f"bring vreg vss i = pwl(v(vreg), {current})",
        "xbuf fbraw vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_4",
        "cw_fbraw fbraw vss 5f",
        ".ends osc_divider",
    ])


def settling_deck(sim, presets, fit, delay_s, rail_load_a, stop_s=None, first_ref_s=None, initial=None):
    vdd = sim.corner.vdd
    levels = code_levels(presets)
    edges = {
        "preset": (1, RELEASE_S),
        "dac_en": (1, RELEASE_S + DAC_OFF_DELAY_S),
        "div_rstb": (0, RELEASE_S),
        "arm": (0, RELEASE_S),
    }
    lines = [f"vrail rail 0 {vdd}"]
    lines += [f"vi_{name} rail vdd_{name} 0" for name in SETTLING_SUPPLIES]
    sources, nodes = logic_sources(vdd, levels, edges)
    lines.append(sources)
    lines += reference_source(vdd, first_ref_s)
    lines.append("xdut " + " ".join(nodes.get(port, port) for port in SETTLING_PORTS) + " pll_settling")

    # the behavioural dividers and the fb tap draw nothing, so their mean load is drawn from the divider rail
    lines.append(f"iload_vdiv vdiv 0 {rail_load_a:.6e}")
    lines.append(osc_divider(vdd, fit, delay_s))

    # KLU took 19 Newton iterations a time point at ss with the clock buffer on the filtered divider rail,
    # where the default sparse solver takes 3.5 and gives the same fb edges within 1 ps
    lines.append(".option method=trap rshunt=1e12")
    if stop_s is None:
        return "\n".join(lines)
    for node, volts in (initial or {}).items():
        lines.append(f".ic v({node})={volts:.9g}")
    start = " uic" if initial else ""
    lines.append(f".tran {SETTLING_STEP_S:.4e} {stop_s:.6e} 0 {SETTLING_STEP_S:.4e}{start}")
    return "\n".join(lines)


def settling_start(sim, presets, fit, delay_s, rail_load_a):
    """the settling deck's 27 C solution, for a corner where its own operating point fails"""
    circuit = settling_deck(sim, presets, fit, delay_s, rail_load_a)
    control = "option temp=27\nop\nset filetype=ascii\nwrite settling_start.raw all"
    sim.run("settling_start", circuit, control, includes=SETTLING_INCLUDES)
    return read_operating_point(sim.path("settling_start.raw"))


def run_settling(sim, name, presets, fit, delay_s, rail_load_a, stop_s, first_ref_s=None):
    """the settling deck from its operating point at the corner, or from the 27 C solution with uic where
    that fails (the kit cells at -40 C)"""
    # the pseudo-transient operating point is bounded at 1 us, in place of ngspice's default 10 us
    control = ["optran 0 1 1 100n 1u 0", "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(ref) v(fb) v(vctrl) v(vreg) v(xdut.xosc.fbraw)", "rusage all"]
    try:
        result = sim.run(name, settling_deck(sim, presets, fit, delay_s, rail_load_a, stop_s, first_ref_s),
                         "\n".join(control), includes=SETTLING_INCLUDES)
    except SimulationError as error:
        log = sim.path(f"{name}.log").read_text() if sim.path(f"{name}.log").exists() else ""
        if "operating point" not in log.lower() and "gmin" not in log.lower():
            raise
        print(f"{name}: no operating point at {sim.corner.name} ({error}); started from the 27 C solution")
        initial = settling_start(sim, presets, fit, delay_s, rail_load_a)
        result = sim.run(name, settling_deck(sim, presets, fit, delay_s, rail_load_a, stop_s, first_ref_s, initial),
                         "\n".join(control), includes=SETTLING_INCLUDES)
    print(f"{name}_cpu_s = {result.cpu_seconds:.1f}")
    print(f"{name}_iterations_per_point = {iterations_per_point(result.log):.2f}")
    waves = read_table(sim.path(f"{name}.txt"))
    if waves["time"][-1] < stop_s * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {waves['time'][-1] * 1e9:.1f} ns of {stop_s * 1e9:.1f} ns")
    return waves


def settling(sim, presets, fit, latency_s, rail_load_a):
    """largest PFD phase error over the last LAST of SETTLING_CYCLES reference cycles, from presets; rail_load_a is
    the mean load of the dividers and the fb tap on the divider rail"""
    vdd = sim.corner.vdd
    threshold = vdd / 2

    # release run without a reference: first fb edge, and the fb buffer's delay taken off the latency
    waves = run_settling(sim, "settling_release", presets, fit, latency_s, rail_load_a, RELEASE_S + 2 * T_REF_S)
    t = waves["time"]
    fb = crossings(t, waves["v(fb)"], threshold)
    raw = crossings(t, waves["v(xdut.xosc.fbraw)"], threshold)
    fb = fb[fb > RELEASE_S]
    if len(fb) == 0:
        raise SimulationError("no fb edge after the behavioural divider was released")
    launched = raw[raw < fb[0]]
    if len(launched) == 0:
        raise SimulationError("no fbraw edge before the first fb edge")
    buffer_delay = fb[0] - launched[-1] + EDGE_S / 2
    delay = latency_s - buffer_delay
    if delay <= 0:
        raise SimulationError(f"latency {latency_s * 1e12:.0f} ps is shorter than the fb buffer's "
                              f"{buffer_delay * 1e12:.0f} ps")
    first_ref = fb[0] + (latency_s - delay - buffer_delay) - PHASE_ERROR_S

    stop = first_ref + (SETTLING_CYCLES - 0.5) * T_REF_S
    waves = run_settling(sim, "settling", presets, fit, delay, rail_load_a, stop, first_ref)
    t = waves["time"]
    ref_edges = crossings(t, waves["v(ref)"], threshold)
    fb_edges = crossings(t, waves["v(fb)"], threshold)
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    errors = phase_errors(ref_edges, fb_edges)
    if len(ref_edges) != SETTLING_CYCLES:
        raise SimulationError(f"{len(ref_edges)} reference edges in the settling run, {SETTLING_CYCLES} expected")
    window = t > ref_edges[SETTLING_CYCLES - LAST]
    return {
        "lock_error_ps": settled_error(ref_edges, fb_edges, LAST) * 1e12,
        "settling_initial_error_ps": errors[0] * 1e12,
        "settling_vctrl_v": float(np.mean(waves["v(vctrl)"][window])),
        "settling_vreg_v": float(np.mean(waves["v(vreg)"][window])),
        "fb_buffer_delay_ps": buffer_delay * 1e12,
    }


# transistor runs started in lock

def lock_deck(sim, presets, stage, stop_s=None, step_s=None, first_ref_s=None, arm_at_s=None, ripple_at_s=None,
              initial=None, save_from_s=0.0, n=N, edge_s=EDGE_S, rippled_supplies=RIPPLED, loads=None):
    """the whole deck in lock; stage is operating (the start's solution), lead_in (the ring's start from it) or
    restart (from the lead-in run's last point); the supplies not in rippled_supplies stay on a clean rail"""
    vdd = sim.corner.vdd
    levels = code_levels(presets, n)
    levels.update(preset=0, dac_en=0)
    edges = {"en_ring": (1, None), "div_rstb": (1, None), "arm": (0, None)}
    if stage == "operating":
        edges.update(en_ring=(0, None), div_rstb=(0, None))
    elif stage == "lead_in":
        edges.update(en_ring=(0, LOCK_RING_START_S), div_rstb=(0, LOCK_RELEASE_S))
    elif arm_at_s is not None:
        edges["arm"] = (0, arm_at_s)

    lines = [f"vsupply supply 0 {vdd}"]
    if ripple_at_s is None:
        lines.append("vripple ripple supply 0")
    else:
        lines.append(f"vripple ripple supply pwl({ripple_points(ripple_at_s, stop_s, edge_s)})")
    lines.append(f"rsource ripple rail {SOURCE_OHM}")
    lines.append(f"rquiet supply quiet {SOURCE_OHM}")
    unknown = set(rippled_supplies) - set(RIPPLED)
    if unknown:
        raise SimulationError(f"no supply named {', '.join(sorted(unknown))}")
    rails = {name: "rail" if name in rippled_supplies else "quiet" for name in RIPPLED}
    lines += [f"vi_{name} {rails[name]} vdd_{name} 0" for name in SUPPLIES]

    # the code and enable buffers sit on the rail, as the logic's outputs would
    sources, nodes = logic_sources(vdd, levels, edges, edge_s)
    sources = sources.replace(f"vlogic logic 0 {vdd}", f"vi_logic {rails['logic']} logic 0", 1)
    if "vi_logic" not in sources:
        raise SimulationError("the logic supply line was not found")
    lines.append(sources)
    lines += reference_source(vdd, first_ref_s, edge_s)
    lines.append("xdut " + " ".join(nodes.get(port, port) for port in DORAC_PORTS) + " dorac")

    # rshunt puts 1 Tohm from every node to ground (1 pA at 1 V), so that a node that a disabled block leaves
    # without a DC path cannot collapse the time step
    lines.append(".option method=trap klu rshunt=1e12")
    if stage == "operating":
        # vctrl is held at its locked level for the solution only; the transient starts with the filter floating
        lines.append(f"vhold vctrl 0 {initial['vctrl']:.6f}")

        # the held dividers draw their running mean current, so that a filtered rail starts at its level
        for node, current in (loads or {}).items():
            lines.append(f"iload_{node.replace('.', '_')} {node} 0 {current:.6e}")
        return "\n".join(lines)
    for node, volts in initial.items():
        if not node.startswith("i("):
            lines.append(f".ic v({node})={volts:.9g}")
    lines.append(f".tran {step_s:.4e} {stop_s:.6e} {save_from_s:.6e} {step_s:.4e} uic")
    return "\n".join(lines)


def ripple_points(start_s, stop_s, edge_s=EDGE_S):
    """square ripple of RIPPLE_V peak to peak from start_s, with 50 ps edges unless edge_s is given"""
    half = 1 / (2 * RIPPLE_HZ)
    points = [(0.0, 0.0), (start_s, 0.0)]
    level = RIPPLE_V / 2
    time = start_s
    while time < stop_s:
        points.append((time + edge_s, level))
        points.append((time + half, level))
        level = -level
        time += half
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def read_raw(path):
    """(names, points) of an ngspice binary raw file: the vector names and one row a time point"""
    data = path.read_bytes() if path.exists() else b""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode()
    count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t", header.split("Variables:\n", 2)[-1], re.M)
    if len(names) != count or names[0] != "time":
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype=np.float64)
    return names, values[:len(values) // count * count].reshape(-1, count)


def read_raw_point(path, time_s):
    """every vector of an ngspice binary raw file at its last time point not after time_s"""
    names, points = read_raw(path)
    earlier = np.flatnonzero(points[:, 0] <= time_s)
    if len(earlier) == 0:
        raise SimulationError(f"{path} holds no time point before {time_s:.4e} s")
    return dict(zip(names, points[earlier[-1]]))


def snapshot(values):
    """node voltages and coil currents for a restart; device-internal nodes are left to ngspice"""
    state = {}
    for name, value in values.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        elif name.startswith("i(l."):
            state[name] = float(value)
            continue
        else:
            continue
        if name.startswith("m.") or ("#" in name and not name.endswith("#")):
            continue
        state[name] = float(value)
    if not any(name.startswith("i(l.") for name in state):
        raise SimulationError("no coil current in the lead-in run's last point")
    return state


def subcircuits(texts):
    """{name: (ports, [(instance, nodes, cell)])} of every .subckt in texts, continuation lines joined"""
    cells = {}
    stack = []
    for text in texts:
        for line in re.sub(r"\n\+", " ", text).splitlines():
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                stack.append(words[1].lower())
                cells.setdefault(stack[-1], (ports, []))
            elif head == ".ends":
                if stack:
                    stack.pop()
            elif head.startswith("x") and stack:
                cells[stack[-1]][1].append(instance_nodes(words))
    return cells


def instance_nodes(words):
    """(instance, nodes, cell) of a subcircuit call; the parameters from the first one with = are dropped"""
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word.lower())
    if not names:
        raise SimulationError(f"instance {words[0]} names no cell")
    return words[0].lower(), names[:-1], names[-1]


def placed(circuit, texts):
    """(path, nodes, cell, pins) of every subcircuit instance in the deck, nodes by hierarchical name"""
    cells = subcircuits(texts)
    top = [instance_nodes(line.split()) for line in circuit.splitlines() if line[:1].lower() == "x"]
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, cell in instances:
            mapped = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if cell.startswith(DEVICE_PREFIX):
                continue
            if cell not in cells:
                raise SimulationError(f"no subcircuit {cell} for instance {prefix}{name}")
            pins, inside = cells[cell]
            if len(pins) != len(mapped):
                raise SimulationError(f"{prefix}{name}: {len(mapped)} nodes for the {len(pins)} pins of {cell}")
            found.append((prefix + name, mapped, cell, pins))
            if not KIT_CELL.fullmatch(cell):
                walk(inside, f"{prefix}{name}.", dict(zip(pins, mapped)))

    walk(top, "", {})
    return found


def kit_outputs(circuit, texts):
    """{output node: supply node} of every kit cell in the deck; the kit puts the outputs after VPWR"""
    found = {}
    for _, nodes, cell, pins in placed(circuit, texts):
        if KIT_CELL.fullmatch(cell):
            power = pins.index("vpwr")
            for output in nodes[power + 1:]:
                found[output] = nodes[power]
    return found


def supply_pins(circuit, texts, paths):
    """{instance path: the node on its vdd pin}"""
    found = {path: nodes[pins.index("vdd")] for path, nodes, _, pins in placed(circuit, texts)
             if path in paths and "vdd" in pins}
    missing = set(paths) - set(found)
    if missing:
        raise SimulationError(f"no vdd pin found on {', '.join(sorted(missing))}")
    return found


def logic_seeds(circuit, texts, solution):
    """every kit cell output at its logic level, the level read from the 27 C solution; an output between
    the levels is left out"""
    seeds = {}
    for output, supply in kit_outputs(circuit, texts).items():
        if output not in solution or supply not in solution:
            raise SimulationError(f"kit output {output} or its supply {supply} is missing from the 27 C solution")
        high = solution[supply]
        level = solution[output] / high if high > 0 else 0.5
        if 0.1 <= level <= 0.9:
            print(f"kit output {output} sits at {solution[output]:.3f} V in the 27 C solution and keeps that seed")
            continue
        seeds[output] = high if level > 0.5 else 0.0
    return seeds


def divider_load(sim, n=N):
    """mean currents of div23 and divm from their supplies, clocked at n times the reference"""
    clock_hz = n * F_REF_HZ
    stop = dividers.RELEASE_S + DIVIDER_LOAD_PERIODS * n / clock_hz
    start = stop - n / clock_hz
    result, _ = dividers.run_dividers(sim, "loop_divider_load", {n: clock_hz}, stop, grid_step(n), power_from=start)
    currents = {"div23": result[f"i_div23_{n}"], "divm": result[f"i_divm_{n}"]}
    for name, current in currents.items():
        if not 0 < current < 1e-2:
            raise SimulationError(f"the {name} supply draws {current:.3e} A at {clock_hz / 1e6:.0f} MHz")
    return currents


def start_temperatures(corner_c, start_c=27.0):
    """equal steps from start_c to corner_c, none longer than START_STEP_C; the last is corner_c itself"""
    count = max(1, math.ceil(abs(corner_c - start_c) / START_STEP_C - 1e-9))
    return [start_c + (corner_c - start_c) * (k + 1) / count for k in range(count)]


def locked_start(sim, presets, fit, n=N):
    """the deck solved at the corner with vctrl held at its locked level, the filter released, the ring stopped
    and the dividers held, then vreg set to the ring fit's locked level

    The 27 C solution is carried to the corner's temperature in steps of at most START_STEP_C, each step
    seeded through .nodeset by the one before and every kit cell output at its logic level. Seeded straight
    from 27 C, the -40 C solution at ff fell through Newton iteration and both stepping methods to a
    pseudo-transient that did not end with the regular-threshold pass device, because the pump's bias nodes
    sit too far from their 27 C levels. A start left at 27 C holds the pump's bias loop at its 27 C levels
    well past the lead-in run, so no fall-back is taken: a corner without a solution fails.
    """
    held = {"vctrl": fit["vctrl_lock"]}
    plain = lock_deck(sim, presets, "operating", initial=held, n=n)
    texts = [sim.netlist.read_text()] + [(SPICE_DIR / name).read_text() for name in INCLUDES]
    kit = sim.kit_cells("lock_start", [plain] + texts)
    texts += [kit.read_text()] if kit else []
    currents = divider_load(sim, n)
    pins = supply_pins(plain, texts, [DIVIDER_PATHS[name] for name in currents])
    loads = {pins[DIVIDER_PATHS[name]]: current for name, current in currents.items()}

    circuit = lock_deck(sim, presets, "operating", initial=held, n=n, loads=loads)
    control = "option temp=27\nop\nset filetype=ascii\nwrite lock_guess.raw all"
    sim.run("lock_guess", circuit, control, includes=INCLUDES)
    guess = read_operating_point(sim.path("lock_guess.raw"))

    logic = logic_seeds(circuit, texts, guess)
    temperatures = start_temperatures(sim.corner.temp)
    nodes, cpu = guess, 0.0
    for index, temperature in enumerate(temperatures):
        last = index == len(temperatures) - 1
        name = "lock_start" if last else f"lock_start_step{index}"
        seeds = {**nodes, **logic}
        seeded = circuit + "\n" + "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in seeds.items())
        path = sim.path(f"{name}.raw")
        if path.exists():
            path.unlink()
        control = "" if last else f"option temp={temperature:.4g}\n"
        control += f"op\nset filetype=ascii\nwrite {name}.raw all"
        result = sim.run(name, seeded, control, includes=INCLUDES)
        if not path.exists():
            raise SimulationError(f"no operating point of the lock deck at {temperature:.4g} C on the way to "
                                  f"{sim.corner.name}")
        cpu += result.cpu_seconds
        nodes = read_operating_point(path)
    print(f"lock_start_cpu_s = {cpu:.1f}")
    print(f"lock_start_steps = {len(temperatures)}")
    for node in ("vctrl", "vreg", FILTER_NODE):
        if node not in nodes:
            raise SimulationError(f"node {node} missing from the corner's solution")
    print(f"lock_start_vreg_idle_v = {nodes['vreg']:.6g}")
    for name, current in currents.items():
        print(f"lock_start_{name}_load_ua = {current * 1e6:.4g}")
    for node in PUMP_BIAS_NODES:
        print(f"{node}: {guess[node]:.4f} V at 27 C, {nodes[node]:.4f} V at {sim.corner.name}")

    # with the ring stopped nothing pulls vreg down to its loaded level, and at ff the ring alone took
    # longer than the lead-in run to do it
    nodes["vreg"] = fit["vreg_lock"]
    return nodes


def run_lock(sim, name, presets, stage, initial, stop_s, steps, saved, first_ref_s=None, arm_at_s=None,
             ripple_at_s=None, save_from_s=0.0, n=N, rippled_supplies=RIPPLED):
    step = grid_step(n, steps)

    # a restart keeps only the vectors it reads; the lead-in run keeps every node for the snapshot
    kept = "" if stage == "lead_in" else "\n.save " + " ".join(saved)
    circuit = lock_deck(sim, presets, stage, stop_s, step, first_ref_s, arm_at_s, ripple_at_s, initial,
                        save_from_s, n, rippled_supplies=rippled_supplies) + kept
    points = math.ceil(POINT_LIMIT * stop_s / step)
    control = [f"stop after {points}"]
    control += [f"alter @{name[2:-1]}[ic]={value:.9g}" for name, value in initial.items() if name.startswith("i(l.")]
    control += ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(saved)}", "rusage all"]
    if stage == "lead_in":
        control += ["set filetype=binary", f"write {name}.raw"]
    try:
        result = sim.run(name, circuit, "\n".join(control), includes=INCLUDES)
    except SimulationError:
        # Where a 50 ps source edge spans a fractional number of fixed steps (N = 9, 11 and 13 at 200 steps
        # a grid cycle), ngspice can stop at the edge's end with its time step too small. The run is then
        # repeated with every source edge stretched to the next whole number of steps.
        edge = math.ceil(EDGE_S / step - 1e-6) * step
        log = sim.path(f"{name}.log")
        if abs(edge - EDGE_S) < 1e-15 or not log.exists() or "Timestep too small" not in log.read_text():
            raise
        print(f"{name}: time step too small; rerun with {edge * 1e12:.2f} ps source edges")
        circuit = lock_deck(sim, presets, stage, stop_s, step, first_ref_s, arm_at_s, ripple_at_s, initial,
                            save_from_s, n, edge, rippled_supplies) + kept
        result = sim.run(name, circuit, "\n".join(control), includes=INCLUDES)
    waves = read_table(sim.path(f"{name}.txt"))
    if waves["time"][-1] < stop_s * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at its limit of {points} time points, "
                              f"at {waves['time'][-1] * 1e9:.1f} ns of {stop_s * 1e9:.1f} ns")
    print(f"{name}_cpu_s = {result.cpu_seconds:.1f}")
    print(f"{name}_iterations_per_point = {iterations_per_point(result.log):.2f}")
    return waves


EDGE_NODES = ("v(ref)", "v(fb)", "v(vreg)", "v(vctrl)", "v(rail)", "v(xdut.xcore.ring_out)", "v(xdut.fbtap)")

# filtered rails, the supplies that feed them, their filter cells and how each finds its settled level for the
# restarts: the start solution's drop (the pump idles there as in lock), the change between equal phases one
# fb period apart with the cell's own time constant (the dividers' load repeats every fb period), or a line
# through the resistor's current against the rail's slope (the vclk loads are absent from the start solution)
FILTERED_RAILS = {
    "xdut.xcore.vclk": ("vclkf", "vclkf", "slope"),
    "xdut.xsector.vclk": ("sbuf_vclkf", "vclkf", "slope"),
    "xdut.xcore.vcp": ("cp", "vcpf", "solution"),
    "xdut.vdiv": ("div", "vdivf", "phase"),
}
SETTLED_NODES = tuple(f"v({node})" for node in FILTERED_RAILS) + ("i(vi_cp)",)
# the divider rail's slope is read between equal phases one fb period apart, so its span needs no whole grid
# periods and stays in seconds
RAIL_SPAN_S = 6e-9
FILTER_PROBE_HZ = 2e6

# the regulator's feedback divider, from vreg down; a restart that moves vreg scales these with it
REGULATOR_DIVIDER = tuple(f"xdut.xcore.xreg.{node}" for node in ("fb", "f1", "f2", "f3", "f4"))

# ring to fb, stage by stage: the node, the edge that travels on and the node whose half sets the threshold;
# the sector buffer inverts, so a rising fb edge starts from a falling ring edge
LATENCY_STAGES = (
    ("ring", "xdut.xcore.ring_out", "fall", "vreg"),
    ("level_shifter", "xdut.clk", "fall", "xdut.xcore.vclk"),
    ("grid", "grid", "rise", "rail"),
    ("tap", "xdut.fbtap", "rise", None),
    ("fb", "fb", "rise", None),
)
LATENCY_NODES = tuple(dict.fromkeys(f"v({node})" for stage in LATENCY_STAGES for node in (stage[1], stage[3]) if node))
SETTLED_PERIODS = 6
SETTLED_MARGIN_S = 0.2e-9

# the uic restart leaves the device body nodes at 0 V, and a rail's equal-phase window starts this long after it
RESTART_KICK_S = 0.5e-9

# analog nodes that the body nodes kick at a restart, and the probe that reads each kick and the rail
KICKED = ("xdut.xcore.xreg.", "xdut.xcore.xbias.", "xdut.xcore.ibias_")
KICK_PROBE_S = 20e-12
KICK_LIMIT_V = 0.01
RAIL_PROBE_PERIODS = 2
RAIL_PROBE_TRIES = 3


def settled_window(compared, n=N):
    """(start, stop) of the whole grid periods read before the PFD's first comparison"""
    stop = compared - SETTLED_MARGIN_S
    return stop - SETTLED_PERIODS * grid_period(n), stop


def last_before(edges, times):
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise SimulationError("an edge has no earlier edge to launch it")
    return edges[index]


def stage_edges(sim, waves):
    """the edges of every latency stage, each at half its own supply"""
    edges = []
    for _, node, edge, supply in LATENCY_STAGES:
        threshold = waves[f"v({supply})"] / 2 if supply else sim.corner.vdd / 2
        edges.append(crossings(waves["time"], waves[f"v({node})"], threshold, edge))
    return edges


def pump_supply_current(sim, code, vctrl, vdd):
    """the pump's own supply current at a code, a forced vctrl and a supply, idle with up and dn low, from the
    pump bench's cells and supplies"""
    levels = {"en_bias": 1, "en_cp": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    levels.update({f"icp{k}": bit for k, bit in enumerate(decks.bits(code, 4))})
    lines = decks.supply_lines(vdd) + decks.logic_lines(vdd, levels) + decks.bias_lines()
    lines += [decks.pump_line(), f"vforce vctrl 0 {vctrl:.6f}"]
    result = sim.run("loop_pump_supply", "\n".join(lines), "op\nlet i_cp = i(vi_cp)\nprint i_cp")
    current = result["i_cp"]
    if not 0 < current < 1e-2:
        raise SimulationError(f"the pump draws {current:.3e} A from its supply at code {code}")
    return current


def rail_label(node):
    return node.replace("xdut.", "").replace(".", "_")


def phased_span(ring_edges, start, stop):
    """(from, to) over which a rail is compared with itself one fb period earlier: the whole grid periods
    between start and stop, or the time between them where less than a whole period lies there; None where
    stop is not after start

    Every fb period holds exactly N grid periods, so the comparison is at equal grid phase either way.
    """
    if stop <= start:
        return None
    inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    if len(inside) >= 2:
        return float(inside[0]), float(inside[-1])
    return float(start), float(stop)


def settled_figures(sim, presets, waves, start, stop, name, pump_filter_f, n=N):
    """the pump's own supply current against the pump bench's at the same code, vctrl and supply, the drift
    of vreg a reference cycle from a line through its grid-period means, and the drift of every filtered
    rail between equal phases one fb period apart, over the whole grid periods between start and stop

    The pump's own current is the current through its filter's resistor less that into the filter's
    capacitance (pump_filter_f), which a rail 0.05 mV a reference period off its level makes 2 % of it.

    The divider rail's load repeats every fb period, so a line through its grid-period means reads that
    pattern as a drift. The rails are read over the part of the window that lies a whole fb period and the
    restart's kick after the waveform's start.
    """
    t = waves["time"]
    ring_edges = crossings(t, waves["v(xdut.xcore.ring_out)"], waves["v(vreg)"] / 2)
    ring_edges = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    if len(ring_edges) < 4:
        raise SimulationError(f"{name}: {len(ring_edges)} ring edges in the settling window")
    whole = ring_edges[[0, -1]]
    vctrl = float(np.mean(period_means(t, waves["v(vctrl)"], whole)))
    rail = float(period_means(t, waves["v(rail)"], whole)[0])
    charging = pump_filter_f * level_drift(t, waves["v(xdut.xcore.vcp)"], ring_edges, 1.0)
    drawn = float(period_means(t, waves["i(vi_cp)"], whole)[0]) - charging
    own = pump_supply_current(sim, presets["icp_code"], vctrl, rail)
    figures = {
        f"{name}_pump_supply_ua": drawn * 1e6,
        f"{name}_pump_filter_ua": charging * 1e6,
        f"{name}_pump_bench_supply_ua": own * 1e6,
        f"{name}_pump_supply_error_pct": 100 * (drawn / own - 1),
        f"{name}_vreg_drift_mv": level_drift(t, waves["v(vreg)"], ring_edges, T_REF_S) * 1e3,
    }

    fb_period = n * (ring_edges[-1] - ring_edges[0]) / (len(ring_edges) - 1)
    phased = phased_span(ring_edges, t[0] + fb_period + RESTART_KICK_S, stop)
    if phased is None:
        raise SimulationError(f"{name}: the settling window ends within an fb period of the waveform's start")
    for node in FILTERED_RAILS:
        drift = phase_drift(t, waves[f"v({node})"], fb_period, *phased)
        figures[f"{name}_{rail_label(node)}_drift_mv"] = drift * T_REF_S / fb_period * 1e3
    drifts = ", ".join(f"{key[len(name) + 1:-9]} {value:.4f} mV" for key, value in figures.items()
                       if key.endswith("_drift_mv"))
    print(f"{name} settling, {start * 1e9:.1f} to {stop * 1e9:.1f} ns (rails from {phased[0] * 1e9:.1f} ns): pump "
          f"supply {drawn * 1e6:.2f} uA against {own * 1e6:.2f} uA on the pump bench at vctrl {vctrl:.4f} V and "
          f"{rail:.4f} V; drift a reference cycle {drifts}")
    return figures


def rail_filter(sim, cell, supply_v, load_a):
    """(time constant, resistance) of a rail filter cell at the corner, carrying its load's mean current, from
    its drop and its transfer at FILTER_PROBE_HZ"""
    lines = [f"vsource in 0 dc {supply_v:.6f} ac 1", f"xfilter in out 0 {cell}", f"iload out 0 {load_a:.6e}"]
    control = ["op", "let drop = v(in) - v(out)", "print drop",
               f"ac lin 1 {FILTER_PROBE_HZ:.4e} {FILTER_PROBE_HZ:.4e}", "let inverse = 1 / v(out)",
               "let transfer_re = real(inverse)", "let transfer_im = imag(inverse)", "print transfer_re",
               "print transfer_im"]
    result = sim.run(f"loop_filter_{cell}", "\n".join(lines), "\n".join(control))
    for key in ("drop", "transfer_re", "transfer_im"):
        if key not in result.values:
            raise SimulationError(f"the {cell} filter run printed no {key}")
    tau = result["transfer_im"] / (2 * math.pi * FILTER_PROBE_HZ)
    resistance = result["drop"] / load_a
    if not 1e-9 < tau < 1e-6 or abs(result["transfer_re"] - 1) > 0.05 or not 1 < resistance < 1e4:
        raise SimulationError(f"the {cell} cell reads a drop of {result['drop'] * 1e3:.3f} mV and 1/H = "
                              f"{result['transfer_re']:.4f} + {result['transfer_im']:.4f} j at "
                              f"{FILTER_PROBE_HZ / 1e6:.0f} MHz")
    return tau, resistance


def regulator_gain(fit):
    """the regulator's dvreg/dvctrl on the ring fit's staircase"""
    gain = float(np.polyfit(fit["vctrl"], fit["vreg"], 1)[0])
    if not 0.5 < gain < 2:
        raise SimulationError(f"the ring fit gives a regulator gain of {gain:.3f}")
    return gain


def move_lock(state, correction, gain):
    """vctrl and the C1 node moved by correction, vreg by the regulator's gain times it, and the regulator's
    feedback divider with vreg"""
    state["vctrl"] += correction
    state[FILTER_NODE] += correction
    ratio = (state["vreg"] + gain * correction) / state["vreg"]
    for node in ("vreg",) + REGULATOR_DIVIDER:
        if node not in state:
            raise SimulationError(f"node {node} missing from the restart's state")
        state[node] *= ratio


def restart_probe(sim, presets, state, n=N):
    """the step that a uic restart gives each bias and regulator node and vctrl in its first KICK_PROBE_S,
    and the rail's mean over the whole grid periods after the kick, from a probe of RAIL_PROBE_PERIODS grid
    periods after it, lengthened by a period up to RAIL_PROBE_TRIES times while it holds none

    A restart cannot set the device body nodes, which start at 0 V. As they charge, the pfets' junction
    charge pulls the high-impedance gates of the bias cell and the regulator down by up to 2 mV (ff), and
    vreg then rose by 0.13 mV and drifted back through the step run's window. The kick is done within
    20 ps, long before those nodes move by themselves.
    """
    nodes = [node for node in state if (node.startswith(KICKED) or node == "vctrl") and "#" not in node]
    saved = [f"v({node})" for node in nodes] + ["v(rail)", "v(vreg)", "v(xdut.xcore.ring_out)"]
    control = [f"alter @{name[2:-1]}[ic]={value:.9g}" for name, value in state.items() if name.startswith("i(l.")]
    control += ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata lock_kick.txt {' '.join(saved)}"]
    for periods in range(RAIL_PROBE_PERIODS, RAIL_PROBE_PERIODS + RAIL_PROBE_TRIES):
        stop = RESTART_KICK_S + periods * grid_period(n)
        circuit = lock_deck(sim, presets, "restart", stop, grid_step(n), initial=state, n=n)
        sim.run("lock_kick", circuit + "\n.save " + " ".join(saved), "\n".join(control), includes=INCLUDES)
        waves = read_table(sim.path("lock_kick.txt"))
        t = waves["time"]
        if t[-1] < stop * (1 - 1e-6) or t[1] > KICK_PROBE_S / 2:
            raise SimulationError(f"the restart probe ran to {t[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns with its "
                                  f"first step at {t[1] * 1e12:.1f} ps")
        ring_edges = crossings(t, waves["v(xdut.xcore.ring_out)"], waves["v(vreg)"] / 2)
        ring_edges = ring_edges[ring_edges > RESTART_KICK_S]
        if len(ring_edges) >= 2:
            break
        print(f"restart probe: {len(ring_edges)} ring edges in {periods} grid periods after the kick")
    else:
        raise SimulationError(f"no whole grid period in the restart probe of {periods} grid periods after the kick")
    kicks = {node: float(np.interp(KICK_PROBE_S, t, waves[f"v({node})"]) - state[node]) for node in nodes}
    rail = float(period_means(t, waves["v(rail)"], ring_edges[[0, -1]])[0])

    # a node that moves further is switching, not kicked, and the restart leaves it alone
    switching = [node for node, kick in kicks.items() if abs(kick) > KICK_LIMIT_V]
    if switching:
        print(f"restart: {', '.join(switching)} moved over {KICK_LIMIT_V * 1e3:.0f} mV in the kick probe")
    return {node: kick for node, kick in kicks.items() if node not in switching}, rail


def lead_in(sim, presets, initial, fit, n=N):
    """the ring started from the lock start and run into lock with the PFD held clear; its last point, the
    next fb edge after it, the grid frequency and the latency"""
    vdd = sim.corner.vdd
    lead = restart_lead(n)
    save_from = LEAD_IN_S - T_REF_S - lead - 4e-9
    feeds = tuple(supply for supply, _, _ in FILTERED_RAILS.values())
    saved = tuple(dict.fromkeys(EDGE_NODES + LATENCY_NODES + SETTLED_NODES
                                + tuple(f"i(vi_{name})" for name in SUPPLIES + feeds)))
    waves = run_lock(sim, "lock_lead_in", presets, "lead_in", initial, LEAD_IN_S, LEAD_IN_STEPS, saved,
                     save_from_s=save_from, n=n)
    t = waves["time"]
    keep = t >= LEAD_IN_S - T_REF_S
    rail = mean_power(t[keep], waves["v(rail)"][keep], 1.0)
    tau, resistance = rail_filter(sim, "vcpf", rail, mean_power(t[keep], waves["i(vi_cp)"][keep], 1.0))
    pump_filter_f = tau / resistance
    settled = settled_figures(sim, presets, waves, LEAD_IN_S - T_REF_S, LEAD_IN_S, "lead_in", pump_filter_f, n)

    # power over the last reference cycle, in lock with the PFD held clear
    def power(names):
        return sum(mean_power(t[keep], waves[f"i(vi_{name})"][keep], waves["v(rail)"][keep]) for name in names)

    def current(names):
        return sum(mean_power(t[keep], waves[f"i(vi_{name})"][keep], 1.0) for name in names)

    fb = crossings(t, waves["v(fb)"], vdd / 2)
    ring_edges = crossings(t, waves["v(xdut.xcore.ring_out)"], waves["v(vreg)"] / 2)
    if len(fb) == 0 or len(ring_edges) < 4:
        raise SimulationError("no fb edge or too few ring edges in the lead-in run's last reference period")
    grid_hz = float((len(ring_edges) - 1) / (ring_edges[-1] - ring_edges[0]))

    # at ss the ring-to-tap chain is longer than a grid period, so each stage is traced to the one before
    delays = dict(zip((stage[0] for stage in LATENCY_STAGES[1:]), launch_delays(stage_edges(sim, waves))))

    # The restart begins a restart lead before the last fb edge that leaves room for it, and the reference
    # comes one fb period later. The PFD is held clear through the first fb period.
    usable = fb[fb - lead >= t[0]]
    if len(usable) == 0:
        raise SimulationError("no fb edge in the lead-in run's saved window leaves room for the restart")
    values = read_raw_point(sim.path("lock_lead_in.raw"), usable[-1] - lead)
    state = snapshot(values)

    # The whole deck runs slightly off the ring chain's locking vctrl, and a frequency error would be
    # corrected through the ripple window. vctrl and the C1 node are moved by the measured error over the
    # fitted gain, and vreg and its divider by the regulator's gain times that. Moving vreg by the vctrl step
    # alone left it 0.2 of the step low, which the regulator then pulled up through the step run's window.
    gain = float(np.polyval(np.polyder(np.polyfit(fit["vctrl"], fit["frequency"], 2)), state["vctrl"]))
    correction = (n * F_REF_HZ - grid_hz) / gain
    follower = regulator_gain(fit)
    move_lock(state, correction, follower)

    # A filtered rail settles with a time constant of 40 to 125 ns, well past the lead-in run, and the
    # sector buffer's vclk still lay 32 to 46 mV above its level at the lead-in run's end. Each rail is set to
    # its settled level for the restarts. The pump rail takes the start solution's drop below the rail,
    # because a line fitted over 20 ns of its 85 ns settling left it 0.3 to 0.5 mV high. The divider rail is
    # moved by the part still to settle, so that its load pattern, which repeats every fb period, stays.
    fb_period = n / grid_hz
    saved_edges = ring_edges[ring_edges > t[0] + 1e-9]
    rail_loads = {}
    for node, (supply, cell, method) in FILTERED_RAILS.items():
        try:
            if method == "solution":
                moved = rail - (initial["rail"] - initial[node])
                detail = f"{(initial['rail'] - initial[node]) * 1e3:.3f} mV below the rail as in the start solution"
            elif method == "phase":
                load = mean_power(t[keep], waves[f"i(vi_{supply})"][keep], 1.0)
                tau, resistance = rail_filter(sim, cell, rail, load)
                level, remaining = rail_settling(t, waves[f"v({node})"], fb_period, tau, t[-1], RAIL_SPAN_S)
                rail_loads[node] = (rail - level) / resistance
                moved = state[node] - remaining * math.exp((t[-1] - values["time"]) / tau)
                detail = f"{tau * 1e9:.2f} ns, settled mean {level:.5f} V"
                settled[f"{rail_label(node)}_filter_tau_ns"] = tau * 1e9
            else:
                moved, load, capacitance, resistance = filtered_rail(t, waves[f"v({node})"], waves[f"i(vi_{supply})"],
                                                                     waves["v(rail)"], saved_edges)
                detail = f"load {load * 1e3:.4f} mA, {capacitance * 1e9:.3f} nF, {resistance:.2f} ohm"
        except ValueError as error:
            raise SimulationError(f"{node}: {error}") from None
        print(f"{node}: {detail}, set from {state[node]:.5f} V to {moved:.5f} V")
        settled[f"lead_in_{rail_label(node)}_correction_mv"] = (moved - state[node]) * 1e3
        state[node] = moved

    # Every restart starts the kicked nodes that much lower, so that they sit at their lead-in levels once
    # the body nodes have charged. The restarts' rail also lies off the lead-in run's (0.14 mV lower at
    # ff), and every filtered rail follows it.
    kicks, restart_rail = restart_probe(sim, presets, state, n)
    for node, kick in kicks.items():
        state[node] -= kick
    for node in FILTERED_RAILS:
        state[node] += restart_rail - rail
    largest = max(kicks, key=lambda node: abs(kicks[node]))
    print(f"restart kicks on {len(kicks)} nodes, largest {kicks[largest] * 1e3:.3f} mV on {largest}; the rail "
          f"moves from {rail:.5f} V to {restart_rail:.5f} V")
    settled["restart_largest_kick_mv"] = abs(kicks[largest]) * 1e3
    settled["restart_rail_step_mv"] = (restart_rail - rail) * 1e3
    return state, {
        "gain_hz_per_v": gain,
        "regulator_gain": follower,
        "pump_filter_f": pump_filter_f,
        "next_fb_s": float(usable[-1] - values["time"] + n / grid_hz),
        "grid_hz": grid_hz,
        "vctrl_correction_v": correction,
        "latency_s": float(sum(delays.values())),
        "stage_delays_s": delays,
        "settled": settled,
        "power_mw": power(PLL_SUPPLIES) * 1e3,
        "power_with_sector_buffer_mw": power(PLL_SUPPLIES + SECTOR_BUFFER_SUPPLIES) * 1e3,
        "pll_current_ma": current(PLL_SUPPLIES) * 1e3,
        "sector_buffer_current_ma": current(SECTOR_BUFFER_SUPPLIES) * 1e3,
        "divider_rail_load_a": rail_loads["xdut.vdiv"],
        "tap_to_fb_s": delays["fb"],
        "ring_to_tap_s": float(sum(delays.values()) - delays["fb"]),
    }


def grid_count_error(tap_edges, fb_edges):
    """grid edges counted between the first and last fb edges, minus N for every fb period"""
    inside = np.count_nonzero((tap_edges >= fb_edges[0]) & (tap_edges < fb_edges[-1]))
    return int(inside - N * (len(fb_edges) - 1))


def correction_sign(errors):
    """1 when the mean error of the last three cycles lies between the step's own error and zero"""
    if len(errors) < 4:
        raise SimulationError("too few cycles to judge the correction")
    first, last = errors[0], float(np.mean(errors[-3:]))
    if first == last:
        return 0
    return 1 if np.sign(first - last) == np.sign(first) and abs(last) < abs(first) else -1


def restart_offset(p):
    """fb offset at which the charge table, leakage included, puts no net charge into vctrl: the loop's own
    lock phase at the table's pump code and vctrl"""
    if not len(p.charge_offsets_s):
        raise SimulationError("no charge table to place the restart on")
    return pump.static_offset(p.charge_offsets_s, p.charge_c, p.pump_leakage_a, p.t_ref_s)


def judged_figures(name, t, grid, rail, start, stop, n=N):
    """the judged window's least-squares mean period against n times the reference, in ppm and as the time
    that it gathers over the window's grid periods"""
    period, periods = mean_period(t, grid, rail, start, stop)
    target = 1 / (n * F_REF_HZ)
    return {
        f"{name}_judged_period_error_ppm": (period / target - 1) * 1e6,
        f"{name}_judged_walk_ps": (period - target) * periods * 1e12,
    }


def stepped(sim, presets, p, state, locked, offset_s=0.0):
    """ten reference cycles from the lock phase offset_s with a reference step at the first, against the model
    started at the same phase"""
    vdd = sim.corner.vdd
    first_ref = locked["next_fb_s"] - offset_s + STEP_S
    # the stop falls clear of the reference's falling edge, on which the run at tt ended with its time step
    # too small
    stop = first_ref + (STEP_CYCLES - 0.5) * T_REF_S + STOP_CLEARANCE_S
    waves = run_lock(sim, "lock_step", presets, "restart", state, stop, LOCK_STEPS, EDGE_NODES + SETTLED_NODES,
                     first_ref_s=first_ref, arm_at_s=locked["next_fb_s"] - T_REF_S / 2)
    t = waves["time"]
    ref_edges = crossings(t, waves["v(ref)"], vdd / 2)
    if len(ref_edges) == 0:
        raise SimulationError("no reference edge in the step run")
    fb_edges = crossings(t, waves["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > locked["next_fb_s"] - T_REF_S / 2]

    # the window ends before the first edge after arm, whichever input it is, so that neither switch is on
    compared = min(ref_edges[0], fb_edges[0]) if len(fb_edges) else ref_edges[0]
    settled = settled_figures(sim, presets, waves, *settled_window(compared), "step", locked["pump_filter_f"])
    if len(ref_edges) != STEP_CYCLES:
        raise SimulationError(f"{len(ref_edges)} reference edges in the step run, {STEP_CYCLES} expected")
    errors = indexed_errors(ref_edges, fb_edges)
    paired_fb = ref_edges + errors
    tap = crossings(t, waves["v(xdut.fbtap)"], vdd / 2)
    unpaired_fb = len(fb_edges) - len(ref_edges)
    count_error = max(grid_count_error(tap, paired_fb), unpaired_fb, key=abs)

    # the model from the same phase, locked at N times the reference, with the same step
    step = offset_s - errors[0]
    vctrl_model = model.locking_vctrl(p, presets["band"], N * F_REF_HZ)
    ref_model, fb_model, _ = model.simulate(p, presets["band"], vctrl_model, presets["icp_a"], offset_s, STEP_CYCLES,
                                            ref_step_s=step, step_cycle=0)
    predicted = indexed_errors(ref_model, fb_model)
    for k, (measured, modelled) in enumerate(zip(errors, predicted)):
        print(f"step cycle {k}: transistors {measured * 1e12:8.1f} ps, model {modelled * 1e12:8.1f} ps")
    return {
        "count_error": count_error,
        "correction_sign": correction_sign(errors - offset_s),
        "model_error_pct": 100 * largest_difference(predicted, errors, step),
        "step_ps": step * 1e12,
        "step_final_error_ps": errors[-1] * 1e12,
        "model_final_error_ps": predicted[-1] * 1e12,
        "model_start_vctrl_v": vctrl_model,
        **settled,
    }, {"ref_delay_s": float(ref_edges[0] - first_ref)}


def placed_restart(sim, presets, state, locked, ref_delay_s=None, n=N, steps=JITTER_STEPS, gain_probe=True):
    """the restart with vctrl moved to N times the reference at steps a grid cycle, its first fb edge, the
    reference inverter's delay and the probes' grid frequencies; without gain_probe the second probe is left
    out and the fitted gain stands"""
    vdd = sim.corner.vdd

    # At 200 steps a grid cycle the ring runs about 0.15 % faster than at the lead-in run's 50 (trapezoidal
    # dispersion), and the loop pulled that in through the ripple window. A probe at the run's own steps with
    # the PFD held clear measures it, and vctrl is moved by the error over the fitted gain. The whole deck's
    # gain differs from the ring chain's by a few per cent, so a second probe measures the deck's own gain
    # and vctrl is moved again. The restart's first fb edge comes before arm, so a reference placed on it
    # is first compared one reference period later. Without a step run the first probe carries one reference
    # edge of its own, with the PFD still held clear, to give the reference inverter's delay.
    target = n * F_REF_HZ
    state = dict(state)
    probes = []
    suffix = "" if steps == JITTER_STEPS else f"_{steps}"
    settle = restart_lead(n)
    stop = settle + DISPERSION_PERIODS * grid_period(n)
    for k in range(2 if gain_probe else 1):
        saved = ("v(fb)", "v(vreg)", "v(xdut.xcore.ring_out)")
        probe_ref = None
        if ref_delay_s is None:
            probe_ref = settle
            saved += ("v(ref)",)
        name = ("lock_ripple_probe" if k == 0 else "lock_ripple_probe_again") + suffix
        probe = run_lock(sim, name, presets, "restart", state, stop, steps, saved, first_ref_s=probe_ref, n=n)
        t = probe["time"]
        if ref_delay_s is None:
            # below N = 16 the probe is longer than a reference period and holds a second reference edge
            probe_refs = crossings(t, probe["v(ref)"], vdd / 2)
            probe_refs = probe_refs[probe_refs < probe_ref + T_REF_S / 2]
            if len(probe_refs) != 1:
                raise SimulationError(f"{len(probe_refs)} reference edges in the ripple run's probe within half a "
                                      "reference period of its source edge, 1 expected")
            ref_delay_s = float(probe_refs[0] - probe_ref)
        ring_edges = crossings(t, probe["v(xdut.xcore.ring_out)"], probe["v(vreg)"] / 2)
        ring_edges = ring_edges[ring_edges > settle]
        fb = crossings(t, probe["v(fb)"], vdd / 2)
        if len(ring_edges) < 4 or len(fb) == 0:
            raise SimulationError("too few ring edges or no fb edge in the ripple run's probe")
        probes.append(float((len(ring_edges) - 1) / (ring_edges[-1] - ring_edges[0])))

        if k == 0:
            gain = locked["gain_hz_per_v"]
            correction = (target - probes[0]) / gain
        else:
            gain = (probes[1] - probes[0]) / correction
            if not 0.5 < gain / locked["gain_hz_per_v"] < 2:
                raise SimulationError(f"the probes give a gain of {gain / 1e6:.1f} MHz/V against the fit's "
                                      f"{locked['gain_hz_per_v'] / 1e6:.1f} MHz/V")
            correction = (target - probes[1]) / gain
        move_lock(state, correction, locked["regulator_gain"])
    return state, {"first_fb_s": float(fb[0]), "ref_delay_s": ref_delay_s, "probes_hz": probes, "gain": gain}


def rippled(sim, presets, state, locked, ref_delay_s=None, n=N, rippled_supplies=RIPPLED, control=True,
            offset_s=0.0):
    """grid time error under the rail ripple, and the same over the same window in a control run with no ripple,
    both from the lock phase offset_s; a caller that splits the ripple by supply can leave out the control,
    which no supply changes"""
    vdd = sim.corner.vdd
    target = n * F_REF_HZ
    state, placed = placed_restart(sim, presets, state, locked, ref_delay_s, n)
    probes, gain = placed["probes_hz"], placed["gain"]
    probe_hz = probes[0]
    first_ref = placed["first_fb_s"] - placed["ref_delay_s"] - offset_s
    quiet = (first_ref + 1e-9, first_ref + 1e-9 + T_REF_S)
    ripple_at = quiet[1] + 1e-9
    judged = (ripple_at + RIPPLE_SKIPPED / RIPPLE_HZ, ripple_at + (RIPPLE_SKIPPED + RIPPLE_PERIODS) / RIPPLE_HZ)
    stop = judged[1] + 0.5e-9

    # The control is the same run with no ripple. Its time error over the judged window is the loop's own
    # motion, which the ripple run's figure holds as well.
    saved = tuple(dict.fromkeys(("v(ref)", "v(fb)", "v(grid)", "v(rail)", "v(vreg)", "v(vctrl)",
                                 "v(xdut.xcore.ring_out)") + SETTLED_NODES
                                + tuple(f"i(vi_{name})" for name in SUPPLIES)))
    # the two runs share nothing but the restart, so they run side by side
    jobs = (("ripple", ripple_at), ("control", None))[:2 if control else 1]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(run_lock, sim, f"lock_{name}", presets, "restart", state, stop, JITTER_STEPS,
                                     saved, first_ref_s=first_ref, arm_at_s=locked["next_fb_s"] - T_REF_S / 2,
                                     ripple_at_s=ripple, n=n, rippled_supplies=rippled_supplies)
                   for name, ripple in jobs}
        runs = {name: future.result() for name, future in futures.items()}

    errors, references = {}, {}
    for name, waves in runs.items():
        t = waves["time"]
        references[name] = crossings(t, waves["v(ref)"], vdd / 2)
        fb_edges = crossings(t, waves["v(fb)"], vdd / 2)
        errors[name] = indexed_errors(references[name], fb_edges[fb_edges > first_ref - T_REF_S / 2])
    for k, rippled_error in enumerate(errors["ripple"]):
        line = f"ripple run reference edge {k}: phase error {rippled_error * 1e12:8.1f} ps"
        if control:
            line += f", control {errors['control'][k] * 1e12:8.1f} ps"
        print(line)

    # the PFD's first comparison is at the second reference edge or the first fb edge after arm
    waves = runs["ripple"]
    t = waves["time"]
    compared = crossings(t, waves["v(ref)"], vdd / 2)
    if len(compared) < 2:
        raise SimulationError("the ripple run holds no reference edge after arm")
    armed_fb = crossings(t, waves["v(fb)"], vdd / 2)
    armed_fb = armed_fb[armed_fb > locked["next_fb_s"] - T_REF_S / 2]
    before = min([float(compared[1]), ripple_at] + [float(edge) for edge in armed_fb[:1]])
    settled = settled_figures(sim, presets, waves, *settled_window(before, n), "ripple", locked["pump_filter_f"], n)
    inside = (t >= judged[0]) & (t <= judged[1])

    figures = {
        "dj_pp_ps": ripple_jitter(t, waves["v(grid)"], waves["v(rail)"], *judged) * 1e12,
        "ripple_free_drift_ps": ripple_jitter(t, waves["v(grid)"], waves["v(rail)"], *quiet) * 1e12,
        "rail_ripple_pp_mv": float(np.ptp(waves["v(rail)"][inside])) * 1e3,
        "ripple_run_error_ps": float(np.max(np.abs(errors["ripple"]))) * 1e12,
        "ripple_probe_error_ppm": (probe_hz / target - 1) * 1e6,
        "ripple_probe_residual_ppm": (probes[1] / target - 1) * 1e6,
        "ripple_probe_gain_ratio": gain / locked["gain_hz_per_v"],
        "ripple_judged_phase_error_ps": window_mean(references["ripple"], errors["ripple"], *judged) * 1e12,
        **judged_figures("ripple", t, waves["v(grid)"], waves["v(rail)"], *judged, n=n),
        **settled,
    }
    if not control:
        return figures

    # power over the control's judged window, whole reference periods in lock with the PFD and pump running
    quiet_run = runs["control"]
    keep = (quiet_run["time"] >= judged[0]) & (quiet_run["time"] <= judged[1])

    def power(names):
        return sum(mean_power(quiet_run["time"][keep], quiet_run[f"i(vi_{name})"][keep], quiet_run["v(rail)"][keep])
                   for name in names)

    def current(names):
        return sum(mean_power(quiet_run["time"][keep], quiet_run[f"i(vi_{name})"][keep], 1.0) for name in names)

    # each rail's drift over the control's whole reference periods from the first comparison on, where any
    # load that repeats every fb period drops out of the means
    periods = crossings(quiet_run["time"], quiet_run["v(ref)"], vdd / 2)[1:]
    if len(periods) < 4:
        raise SimulationError(f"{len(periods) - 1} whole reference periods after arm in the control run")
    for node in FILTERED_RAILS:
        drift = level_drift(quiet_run["time"], quiet_run[f"v({node})"], periods, T_REF_S)
        figures[f"control_{rail_label(node)}_drift_mv"] = drift * 1e3
    print(f"control run, rails over reference periods from {periods[0] * 1e9:.1f} to {periods[-1] * 1e9:.1f} ns: "
          + ", ".join(f"{rail_label(node)} {figures[f'control_{rail_label(node)}_drift_mv']:.4f} mV"
                      for node in FILTERED_RAILS))

    judged_error = window_mean(references["control"], errors["control"], *judged)
    return {
        **figures,
        "ripple_free_dj_ps": ripple_jitter(quiet_run["time"], quiet_run["v(grid)"], quiet_run["v(rail)"],
                                           *judged) * 1e12,
        **judged_figures("control", quiet_run["time"], quiet_run["v(grid)"], quiet_run["v(rail)"], *judged, n=n),
        "control_judged_phase_error_ps": judged_error * 1e12,
        "control_judged_from_restart_ps": (judged_error - offset_s) * 1e12,
        "control_run_error_ps": float(np.max(np.abs(errors["control"]))) * 1e12,
        "power_mw": power(PLL_SUPPLIES) * 1e3,
        "power_with_sector_buffer_mw": power(PLL_SUPPLIES + SECTOR_BUFFER_SUPPLIES) * 1e3,
        "pll_current_ma": current(PLL_SUPPLIES) * 1e3,
        "sector_buffer_current_ma": current(SECTOR_BUFFER_SUPPLIES) * 1e3,
    }


def settled_phase(errors, last):
    """(mean, peak to peak, change over the span from a line) in s of the last `last` phase errors"""
    errors = np.asarray(errors, dtype=float)
    if isinstance(last, (bool, np.bool_)) or not isinstance(last, (int, np.integer)) or not 2 <= last <= len(errors):
        raise ValueError(f"{len(errors)} phase errors given, the last {last!r} asked for")
    tail = errors[-last:]
    slope = np.polyfit(np.arange(last), tail, 1)[0]
    return float(np.mean(tail)), float(np.ptp(tail)), float(slope * (last - 1))


def long_control(sim, presets, state, locked, offset_s, cycles=LONG_CYCLES, last=LONG_SETTLED, steps=LOCK_STEPS):
    """the ripple-free control from the restart offset for `cycles` reference cycles at `steps` a grid cycle,
    and its settled mean phase error over the last `last`"""
    vdd = sim.corner.vdd

    # At the lead-in run's own step count the probe finds the frequency within a few tens of ppm, a move too
    # small for a second probe to read the deck's gain from, so the fitted gain stands.
    state, placed = placed_restart(sim, presets, state, locked, None, N, steps, gain_probe=steps != LOCK_STEPS)
    first_ref = placed["first_fb_s"] - placed["ref_delay_s"] - offset_s
    stop = first_ref + (cycles - 0.5) * T_REF_S
    before = sim.cpu_seconds
    waves = run_lock(sim, "lock_long", presets, "restart", state, stop, steps, ("v(ref)", "v(fb)", "v(vctrl)"),
                     first_ref_s=first_ref, arm_at_s=locked["next_fb_s"] - T_REF_S / 2)
    t = waves["time"]
    ref_edges = crossings(t, waves["v(ref)"], vdd / 2)
    fb_edges = crossings(t, waves["v(fb)"], vdd / 2)
    if len(ref_edges) != cycles:
        raise SimulationError(f"{len(ref_edges)} reference edges in the long control run, {cycles} expected")
    errors = indexed_errors(ref_edges, fb_edges[fb_edges > first_ref - T_REF_S / 2])
    for k, error in enumerate(errors):
        print(f"long control reference edge {k}: phase error {error * 1e12:8.2f} ps")
    mean, spread, change = settled_phase(errors, last)

    # the first reference edge comes before arm, so the PFD first compares at the second
    return {
        "restart_offset_ps": offset_s * 1e12,
        "first_error_ps": errors[1] * 1e12,
        "settled_error_ps": mean * 1e12,
        "settled_difference_ps": (mean - offset_s) * 1e12,
        "settled_spread_ps": spread * 1e12,
        "settled_change_ps": change * 1e12,
        "vctrl_change_mv": float(np.interp(ref_edges[-1] - QUIET_BEFORE_S, t, waves["v(vctrl)"])
                                 - np.interp(ref_edges[1] - QUIET_BEFORE_S, t, waves["v(vctrl)"])) * 1e3,
        "reference_delay_ps": placed["ref_delay_s"] * 1e12,
        "probe_error_ppm": (placed["probes_hz"][0] / (N * F_REF_HZ) - 1) * 1e6,
        "steps_per_grid_cycle": steps,
        "cycles": cycles,
        "settled_cycles": last,
        "long_run_cpu_s": sim.cpu_seconds - before,
    }


def band_path(frequency_of, target_hz):
    """the bands that the model's band search reads, in order, and the band it ends on; frequency_of(band)
    gives a band's frequency at the middle DAC level"""
    read = [0, model.BANDS - 1]
    rising = frequency_of(model.BANDS - 1) > frequency_of(0)
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        read.append(trial)
        if (frequency_of(trial) <= target_hz) == rising:
            band = trial
    return list(dict.fromkeys(read)), band


def block_parameters(sim, n=N):
    """the model's parameters from the blocks, with the tuning of the bands that the band search reads only

    Everything else is measured as characterise.parameters measures it. The bands left out stay NaN, and
    the chosen band must be the one measured in full.
    """
    from dorac import noise

    reset = characterise.pfd_reset_delay(sim)
    filters = characterise.filter_values(sim)
    currents = [pump.pump_current(sim, code) for code in range(model.PUMP_CODES)]
    levels = pump.dac_levels(sim, list(range(model.DAC_CODES)))
    tau = characterise.settling_tau(sim, 0, characterise.TUNING_VCTRLS[1])
    middle = levels[model.DAC_CODES // 2]
    vctrls = np.array(characterise.TUNING_VCTRLS)
    table = np.full((model.BANDS, len(vctrls)), np.nan)

    # the search reads each band on the one segment of its table that holds the middle DAC level
    segment = min(max(bisect.bisect_right(list(vctrls), middle) - 1, 0), len(vctrls) - 2)
    pair = vctrls[segment:segment + 2]

    def frequency_of(band):
        if np.isnan(table[band, segment]):
            table[band, segment:segment + 2] = characterise.tuning(sim, tau, bands=[band], vctrls=pair)[0]
        return float(np.interp(middle, pair, table[band, segment:segment + 2]))

    read, band = band_path(frequency_of, n * F_REF_HZ)
    table[band] = characterise.tuning(sim, tau, bands=[band])[0]
    print(f"tuning measured at {pair[0]:.3f} and {pair[1]:.3f} V in bands {', '.join(map(str, read))}, "
          f"and at every level in band {band}")

    p = model.LoopParameters(
        tuning_vctrl_v=vctrls,
        tuning_hz=table,
        f_ref_hz=F_REF_HZ,
        pump_up_a=float(np.mean([c[0] for c in currents])),
        pump_down_a=float(np.mean([c[1] for c in currents])),
        r_ohm=filters["r_ohm"],
        c1_f=filters["c1_f"],
        c2_f=filters["c2_f"],
        pfd_reset_s=reset,
        dac_levels_v=tuple(float(v) for v in levels),
        icp_per_code_a=tuple(float((c[0] + c[1]) / 2) for c in currents),
    )
    p, _ = characterise.lock_pairs(sim, p, currents, tau, n_values=[n])
    _, chosen = characterise.choose(p, n, currents)
    if chosen["band"] != band or np.isnan(table[band]).any():
        raise SimulationError(f"the band search chose band {chosen['band']}, not the measured band {band}")
    regulator_result = noise.regulator(sim, chosen["band"], chosen["vctrl_v"])
    p = replace(p, regulator_gain_v_per_v=regulator_result["follower_gain"],
                regulator_tau_s=1 / (2 * math.pi * regulator_result["crossover_hz"]))
    return p, currents


def measure(sim):
    parameters, currents = block_parameters(sim)
    p, presets = characterise.choose(parameters, N, currents)
    p = characterise.charge_table(sim, p, presets["icp_code"], presets["vctrl_v"], currents)
    offset = restart_offset(p)
    print(f"restart offset {offset * 1e12:.2f} ps from the charge table at pump code {presets['icp_code']} and "
          f"vctrl {presets['vctrl_v']:.4f} V")
    blocks_cpu = sim.cpu_seconds

    fit = ring_fit(sim, presets["band"], presets["vctrl_v"])
    fit_cpu = sim.cpu_seconds - blocks_cpu

    before = sim.cpu_seconds
    state, locked = lead_in(sim, presets, locked_start(sim, presets, fit), fit)
    lead_in_cpu = sim.cpu_seconds - before

    # the model steps with the latency that the lead-in run measured in lock
    p = replace(p, latency_s=locked["latency_s"])
    before = sim.cpu_seconds
    step_figures, restart = stepped(sim, presets, p, state, locked, offset)
    step_cpu = sim.cpu_seconds - before

    before = sim.cpu_seconds
    ripple_figures = rippled(sim, presets, state, locked, restart["ref_delay_s"], offset_s=offset)
    ripple_cpu = sim.cpu_seconds - before

    before = sim.cpu_seconds
    settling_figures = settling(sim, presets, fit, locked["latency_s"], locked["divider_rail_load_a"])
    settling_figures["settling_divider_load_ua"] = locked["divider_rail_load_a"] * 1e6
    settling_cpu = sim.cpu_seconds - before

    return {
        **settling_figures,
        **step_figures,
        **ripple_figures,
        "restart_offset_ps": offset * 1e12,
        "fit_residual_pct": 100 * fit["residual"],
        "fit_vctrl_lock_v": fit["vctrl_lock"],
        "fit_vreg_lock_v": fit["vreg_lock"],
        "fit_ring_current_ma": fit["current_lock"] * 1e3,
        "latency_ps": locked["latency_s"] * 1e12,
        "ring_to_tap_ps": locked["ring_to_tap_s"] * 1e12,
        "tap_to_fb_ps": locked["tap_to_fb_s"] * 1e12,
        **{f"{stage}_delay_ps": delay * 1e12 for stage, delay in locked["stage_delays_s"].items()},
        **locked["settled"],
        "start_frequency_error_ppm": (locked["grid_hz"] / (N * F_REF_HZ) - 1) * 1e6,
        "vctrl_correction_mv": locked["vctrl_correction_v"] * 1e3,
        "preset_band": presets["band"],
        "preset_dac_code": presets["dac_code"],
        "preset_icp_code": presets["icp_code"],
        "preset_vctrl_v": presets["vctrl_v"],
        "blocks_cpu_s": blocks_cpu,
        "fit_cpu_s": fit_cpu,
        "lead_in_cpu_s": lead_in_cpu,
        "settling_cpu_s": settling_cpu,
        "step_cpu_s": step_cpu,
        "ripple_cpu_s": ripple_cpu,
        "cpu_s": sim.cpu_seconds,
    }


# the whole transistor loop from presets, kept for make loop-whole

# pump outputs and the filter's C1 node, from which the charge of each PFD cycle is read
WHOLE_PROBES = ("v(xdut.xcore.up)", "v(xdut.xcore.dn)", f"v({FILTER_NODE})")
WHOLE_WRITTEN = ("v(ref)", "v(fb)", "v(vctrl)", "v(vreg)") + WHOLE_PROBES


def loop_deck(sim, presets, stop_s, first_ref_s=None, n=N, nodesets=None, steps=LOCK_STEPS):
    vdd = sim.corner.vdd
    levels = code_levels(presets, n)

    # the pump is powered through the preset so that its replica buffer has settled; arm holds the PFD clear
    edges = {
        "en_ring": (0, RING_START_S),
        "preset": (1, RELEASE_S),
        "dac_en": (1, RELEASE_S + DAC_OFF_DELAY_S),
        "div_rstb": (0, RELEASE_S),
        "arm": (0, RELEASE_S),
    }
    step = grid_step(n, steps)
    edge = math.ceil(EDGE_S / step - 1e-6) * step
    lines = [f"vrail rail 0 {vdd}"]
    lines += [f"vi_{name} rail vdd_{name} 0" for name in SUPPLIES]
    sources, nodes = logic_sources(vdd, levels, edges, edge)
    lines.append(sources)
    lines += reference_source(vdd, first_ref_s, edge)
    lines.append("xdut " + " ".join(nodes.get(port, port) for port in DORAC_PORTS) + " dorac")
    lines.append(".option method=trap klu rshunt=1e12")
    for node, volts in (nodesets or {}).items():
        lines.append(f".nodeset v({node})={volts:.6g}")
    if stop_s is None:
        return "\n".join(lines)
    lines.append(f".tran {step:.4e} {stop_s:.6e} 0 {step:.4e}")
    saved = " ".join(f"i(vi_{name})" for name in SUPPLIES)
    lines.append(f".save v(ref) v(fb) v(vctrl) v(vreg) v(grid) v(near) {' '.join(WHOLE_PROBES)} {saved}")
    return "\n".join(lines)


def operating_guess(sim, presets, includes=INCLUDES):
    """node voltages of the whole-loop deck at t = 0, solved at 27 C with the corner's models and supply

    At -40 C (ff) Newton iteration, gmin stepping and source stepping all fail on the deck's operating
    point, while at 27 C it converges. Its node voltages seed the operating point at the corner's own
    temperature through .nodeset, which only sets the first Newton guess.
    """
    circuit = loop_deck(sim, presets, None)
    control = "option temp=27\nop\nset filetype=ascii\nwrite loop_guess.raw all"
    sim.run("loop_guess", circuit, control, includes=includes)
    return read_operating_point(sim.path("loop_guess.raw"))


def iterations_per_point(log):
    """Newton iterations for each accepted time point, from the rusage lines of an ngspice log"""
    found = {}
    for key in ("Transient iterations", "Accepted timepoints"):
        match = re.search(rf"^{key}\s*=\s*(\d+)\s*$", log, re.M)
        if not match:
            raise SimulationError(f"'{key}' is missing from the ngspice log")
        found[key] = int(match.group(1))
    if found["Accepted timepoints"] == 0:
        raise SimulationError("the transient accepted no time point")
    return found["Transient iterations"] / found["Accepted timepoints"]


def probe(sim, presets, nodesets, includes=INCLUDES):
    """Newton iterations a time point over the first PROBE_PERIODS grid periods of the release deck"""
    result, _ = run_loop(sim, presets, PROBE_PERIODS * grid_period(), name="loop_probe", includes=includes,
                         nodesets=nodesets, usage=True)
    rate = iterations_per_point(result.log)
    if rate > ITERATIONS_PER_POINT:
        raise SimulationError(f"the whole-loop deck takes {rate:.1f} Newton iterations a time point over its "
                              f"first {PROBE_PERIODS} grid periods at {sim.corner.name}, above "
                              f"{ITERATIONS_PER_POINT}: "
                              "the loop run would not finish within the bench's time")
    return rate


def run_loop(sim, presets, stop_s, first_ref_s=None, name="loop", window=None, includes=INCLUDES, nodesets=None,
             usage=False, written=("v(ref)", "v(fb)", "v(vctrl)"), steps=LOCK_STEPS):
    circuit = loop_deck(sim, presets, stop_s, first_ref_s, nodesets=nodesets, steps=steps)
    points = math.ceil(POINT_LIMIT * stop_s / grid_step(steps=steps))
    # the operating point falls back on 1 us of pseudo-transient where Newton iteration, gmin stepping and
    # source stepping fail, in place of ngspice's default 10 us
    control = ["optran 0 1 1 100n 1u 0", f"stop after {points}", "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt {' '.join(written)}"]
    if usage:
        control.append("rusage all")
    if window:
        start, stop = window
        for supply in SUPPLIES:
            control.append(f"meas tran i_{supply} avg i(vi_{supply}) from={start:.6e} to={stop:.6e}")
    result = sim.run(name, circuit, "\n".join(control), includes=includes)
    waves = read_table(sim.path(f"{name}.txt"))
    reached = waves["time"][-1]
    if reached < stop_s * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at its limit of {points} time points, "
                              f"at {reached * 1e9:.1f} ns of {stop_s * 1e9:.1f} ns")
    return result, waves


def whole_model_error(parameters, presets, vctrl0, errors, dac_off_s=None):
    """largest model-minus-transistor difference in PFD phase error, as a share of the first error; dac_off_s
    is the dac's switch-off against the first ref edge"""
    dac_off_at = None if dac_off_s is None else model.first_reference_s(parameters, errors[0]) + dac_off_s
    ref_edges, fb_edges, _ = model.simulate(parameters, presets["band"], vctrl0, presets["icp_a"], errors[0],
                                            len(errors) + 2, dac_off_at_s=dac_off_at)
    predicted = phase_errors(ref_edges, fb_edges)[:len(errors)]
    if len(predicted) < len(errors):
        raise SimulationError("the model lost lock where the transistors did not")
    return float(np.max(np.abs(predicted - errors)) / abs(errors[0]))


def whole_loop(sim, presets=None, includes=INCLUDES):
    parameters = None
    if presets is None:
        parameters, currents = characterise.parameters(sim)
        parameters, presets = characterise.choose(parameters, N, currents)
    vdd = sim.corner.vdd
    threshold = vdd / 2

    nodesets = operating_guess(sim, presets, includes)
    iterations = probe(sim, presets, nodesets, includes)

    # first fb edge after the dividers are released; the same deck without a reference
    _, waves = run_loop(sim, presets, RELEASE_S + 3 * T_REF_S, name="loop_release", includes=includes,
                        nodesets=nodesets)
    fb_edges = crossings(waves["time"], waves["v(fb)"], threshold)
    fb_edges = fb_edges[fb_edges > RELEASE_S + PHASE_ERROR_S + 1e-9]
    if len(fb_edges) == 0:
        raise SimulationError("no fb edge after the dividers were released")
    first_ref = fb_edges[0] - PHASE_ERROR_S

    # the whole loop from presets, ref leading fb by the phase error
    stop = first_ref + (CYCLES + 0.5) * T_REF_S
    window = (first_ref + (CYCLES - LAST) * T_REF_S, first_ref + CYCLES * T_REF_S)
    try:
        result, waves = run_loop(sim, presets, stop, first_ref_s=first_ref, window=window, includes=includes,
                                 nodesets=nodesets, written=WHOLE_WRITTEN)
    except SimulationError:
        # at ss the run once stopped at 1.15 us with its time step too small on a quiet logic node; it is
        # repeated once at a finer step, with source edges of whole steps
        log = sim.path("loop.log")
        if not log.exists() or "Timestep too small" not in log.read_text():
            raise
        print(f"loop: time step too small; rerun at {WHOLE_RETRY_STEPS} steps a grid cycle")
        result, waves = run_loop(sim, presets, stop, first_ref_s=first_ref, window=window, includes=includes,
                                 nodesets=nodesets, written=WHOLE_WRITTEN, steps=WHOLE_RETRY_STEPS)
    t = waves["time"]
    ref_edges = crossings(t, waves["v(ref)"], threshold)
    fb_edges = crossings(t, waves["v(fb)"], threshold)
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    errors = phase_errors(ref_edges, fb_edges)
    lock_error = settled_error(ref_edges, fb_edges, LAST)

    def power(names):
        return sum(result[f"i_{name}"] for name in names) * vdd

    # vctrl 1 ns before the first reference edge: the first pump pulse moves it by Icp R at once
    vctrl_start = float(np.interp(first_ref - 1e-9, t, waves["v(vctrl)"]))
    comparison = {}
    if parameters is not None:
        dac_off = RELEASE_S + DAC_OFF_DELAY_S - first_ref
        comparison = {"whole_model_error_pct": 100 * whole_model_error(parameters, presets, vctrl_start,
                                                                       errors[:CYCLES], dac_off)}
        parameters_file.write(parameters, sim.path(WHOLE_RECORD), corner=sim.corner.name, presets=presets,
                              vctrl_start_v=vctrl_start, first_ref_s=float(first_ref),
                              ref_edges_s=[float(e) for e in ref_edges], fb_edges_s=[float(e) for e in fb_edges],
                              waves="loop.txt")

    last_fb = fb_edges[fb_edges > window[0]]
    f_grid = N * (len(last_fb) - 1) / (last_fb[-1] - last_fb[0])
    return {
        "lock_error_ps": lock_error * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12,
        "whole_power_mw": power(PLL_SUPPLIES) * 1e3,
        "grid_mhz": f_grid / 1e6,
        "vctrl_locked_v": float(np.mean(waves["v(vctrl)"][t > window[0]])),
        "preset_band": presets["band"],
        "preset_dac_code": presets["dac_code"],
        "preset_icp_code": presets["icp_code"],
        "preset_vctrl_v": presets["vctrl_v"],
        **comparison,
        "probe_iterations_per_point": iterations,
        "cpu_s": sim.cpu_seconds,
    }
