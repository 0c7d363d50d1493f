import math
import re

import numpy as np

from dorac import model
from dorac.measure import crossings
from dorac.spice import SimulationError, read_table

# impulse sensitivity from charge kicks on the first ring node
KICKS = 20
KICK_SPACING_CYCLES = 6
LEAD_CYCLES = 10
SETTLE_CYCLES = 2
KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 20e-12

# edge errors of a fixed step size repeat every cycle and cancel in the shift, so 100 steps a cycle do
STEPS_PER_CYCLE = 100
RING_START_S = 1e-9
RING_NODES = ("xring.n1", "xring.n2", "xring.n3")

# bias points over the cycle and the .noise sweeps
PHASES = 12
SWEEP_HZ = (1e3, 1e9)
POINTS_PER_DECADE = 10
WHITE_HZ = 100e6
JITTER_BAND_HZ = (10e3, 25e6)

# Each PFD comparison carries the edge noise of about 12 logic stages (reference buffer, PFD flip-flops,
# prescaler and divm flip-flop), and each is estimated from a kit inverter pulling its load through half the rail.
LOGIC_STAGES = 12
LOGIC_LOAD_F = 25e-15

BIAS_GATE_V = 0.8
BIAS_VN_V = 0.77
BIAS_VP_V = 0.9

SOURCES = ("ring", "regulator", "pump", "filter", "bias", "dividers")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie_lines(vdd):
    """logic levels through kit buffers"""
    lines = [f"vlogic logic 0 {vdd:.4f}"]
    for level in (0, 1):
        lines += [f"vs_tie{level} s_tie{level} 0 {level * vdd:.4f}",
                  f"xb_tie{level} s_tie{level} 0 0 logic logic tie{level} sky130_fd_sc_hd__buf_2"]
    return lines


def band_nets(band):
    return " ".join(f"tie{b}" for b in bits(band, 3))


# impulse sensitivity function

def kick_times(period, kicks=KICKS):
    """centre of every kick, each one a further share of a period into its cycle"""
    start = RING_START_S + LEAD_CYCLES * period
    return np.array([start + (k * KICK_SPACING_CYCLES + k / kicks) * period for k in range(kicks)])


def kick_source(times, charge=KICK_CHARGE_C, width=KICK_WIDTH_S):
    """triangular current pulses of the given charge into the first ring node"""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for centre in times:
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"ikick 0 {RING_NODES[0]} pwl({text})"


def ring_lines(sim, band, vreg_v, enable_at=RING_START_S):
    vdd = sim.corner.vdd
    if enable_at is None:
        enable = f"vs_en s_en 0 {vdd:.4f}"
    else:
        enable = f"vs_en s_en 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + 50e-12:.4e} {vdd:.4f})"
    return tie_lines(vdd) + [
        f"vsup vreg 0 {vreg_v:.4f} ac 1", f"vdd vdd 0 {vdd:.4f}", enable,
        "xs_en s_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        f"xring vreg {band_nets(band)} en ring_out 0 ring",
        "xvclkf vdd vclk 0 vclkf",
        "xls ring_out en ls_out vreg vclk 0 ls",
        "xload ls_out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_4",
        "cw_ring ring_out 0 15f", "cw_ls ls_out 0 30f",
    ]


def wrapped(values, period):
    return values - period * np.round(values / period)


def kick_shifts(edges, kicks, period):
    """(phase of each kick after the last rising edge, in periods; edge shift in s that it leaves)"""
    shifts, phases = [], []
    for k, at in enumerate(kicks):
        if k:
            before_from = kicks[k - 1] + SETTLE_CYCLES * period
        else:
            before_from = at - (KICK_SPACING_CYCLES - SETTLE_CYCLES) * period
        after_to = kicks[k + 1] if k + 1 < len(kicks) else at + KICK_SPACING_CYCLES * period
        before = edges[(edges > before_from) & (edges < at - KICK_WIDTH_S)]
        after = edges[(edges > at + SETTLE_CYCLES * period) & (edges < after_to)]
        if len(before) < 2 or len(after) < 2:
            raise SimulationError(f"kick {k}: {len(before)} edges before it and {len(after)} after")
        anchor = before[-1]
        shift = np.mean(wrapped(after - anchor, period)) - np.mean(wrapped(before - anchor, period))
        shifts.append(float(shift))
        phases.append(float(((at - anchor) / period) % 1.0))
    return np.array(phases), np.array(shifts)


def sensitivity(phases, shifts, period, charge):
    """impulse sensitivity in rad/C by phase; a kick that makes the edges early is positive"""
    order = np.argsort(phases)
    return phases[order], -2 * math.pi * shifts[order] / period / charge


def isf(sim, band, vreg_v, frequency_hz):
    period_guess = 1 / frequency_hz
    kicks = kick_times(period_guess)
    stop = kicks[-1] + KICK_SPACING_CYCLES * period_guess
    step = period_guess / STEPS_PER_CYCLE
    lines = ring_lines(sim, band, vreg_v) + [kick_source(kicks), ".options method=trap"]
    saved = " ".join(f"v({node})" for node in RING_NODES)
    control = [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata noise_isf.txt {saved}"]
    sim.run("noise_isf", "\n".join(lines), "\n".join(control))
    waves = read_table(sim.path("noise_isf.txt"))
    t = waves["time"]
    edges = crossings(t, waves[f"v({RING_NODES[0]})"], vreg_v / 2)

    undisturbed = edges[(edges > RING_START_S + LEAD_CYCLES / 2 * period_guess) & (edges < kicks[0] - KICK_WIDTH_S)]
    if len(undisturbed) < 4:
        raise SimulationError(f"{len(undisturbed)} ring edges before the first kick")
    period = float((undisturbed[-1] - undisturbed[0]) / (len(undisturbed) - 1))
    phases, shifts = kick_shifts(edges, kicks, period)
    phase, h = sensitivity(phases, shifts, period, KICK_CHARGE_C)

    # node voltages over one undisturbed cycle are the bias points
    points = undisturbed[-2] + period * np.arange(PHASES) / PHASES
    voltages = np.array([np.interp(points, t, waves[f"v({name})"]) for name in RING_NODES])
    return {"phase": phase, "h_rad_per_c": h, "period_s": period, "bias_v": voltages}


# .noise runs

def noise_command(output, source, name):
    # the sweep starts and ends a step outside the grid, because a run may drop its first point
    low, high = SWEEP_HZ
    return [f"noise v({output}) {source} dec {POINTS_PER_DECADE} {low / 2:.3e} {2 * high:.3e}",
            "setplot previous", f"wrdata {name}.txt onoise_spectrum", "destroy all"]


def frequency_grid():
    low, high = SWEEP_HZ
    decades = round(math.log10(high / low))
    return np.geomspace(low, high, decades * POINTS_PER_DECADE + 1)


def read_spectrum(sim, name):
    """a .noise output density in V^2/Hz on the common frequency grid"""
    table = read_table(sim.path(f"{name}.txt"))
    names = list(table)
    if len(names) != 2:
        raise SimulationError(f"{name}.txt holds columns {names}")
    f, density = table[names[0]], table[names[1]]
    if len(f) < 10 or np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise SimulationError(f"{name}: noise density missing, not finite or not positive")
    grid = frequency_grid()
    if f[0] > grid[0] * 1.001 or f[-1] < grid[-1] * 0.999:
        raise SimulationError(f"{name}: the sweep covers {f[0]:.3g} to {f[-1]:.3g} Hz")

    # ngspice writes the spectrum in V/sqrt(Hz)
    return grid, np.exp(np.interp(np.log(grid), np.log(f), np.log(density**2)))


def ring_noise(sim, band, vreg_v, bias_v):
    """noise current density in A^2/Hz into the first ring node at each bias point, every node held there"""
    lines = ring_lines(sim, band, vreg_v, enable_at=None)
    lines += [f"vh{k} {name} 0 {bias_v[k][0]:.5f}" for k, name in enumerate(RING_NODES)]
    lines.append("hsense sense 0 vh0 1")
    control = []
    for point in range(bias_v.shape[1]):
        control += [f"alter vh{k} dc = {bias_v[k][point]:.5f}" for k in range(len(RING_NODES))]
        control += noise_command("sense", "vsup", f"noise_ring_{point}")
    sim.run("noise_ring", "\n".join(lines), "\n".join(control))
    spectra = [read_spectrum(sim, f"noise_ring_{point}") for point in range(bias_v.shape[1])]
    return spectra[0][0], np.array([density for _, density in spectra])


def open_regulator(netlist_text):
    """(the reg subcircuit as reg_open, the net its error amplifier feeds back from): the feedback
    input's gate moves to a port of its own (vfb), and a feedback net inside the cell becomes a port too"""
    match = re.search(r"^\.subckt\s+reg\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise SimulationError("no reg subcircuit in the netlist")
    lines = match.group(0).replace("\n+", " ").splitlines()
    header = lines[0].split()
    if header[1:3] != ["reg", "vin"]:
        raise SimulationError("unexpected reg header: " + " ".join(header))
    inputs = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 4 and words[0].upper().startswith("XM") and words[3] == "tail" and words[2] != "vin":
            inputs.append((index, words))
    if len(inputs) != 1:
        raise SimulationError(f"{len(inputs)} error amplifier inputs other than vin, one expected")
    index, words = inputs[0]
    feedback = words[2]
    words[2] = "vfb"
    lines[index] = " ".join(words)
    ports = header[2:] + ["vfb"] + ([] if feedback in header else [feedback])
    lines[0] = " ".join([header[0], "reg_open"] + ports)
    return "\n".join(lines), feedback


def bias_lines(output, current=None):
    """the bias cell with its unused outputs in diode loads, or an ideal current into output"""
    if current is not None:
        return [f"ibias vdd {output} dc {current:.6e}"]
    nets = {"ibias_cp": "ibias_cp", "ibias_reg": "ibias_reg", "ibias_ls": "ibias_ls"}
    nets[output] = "ibias_out"
    lines = [f"xbias tie1 {nets['ibias_cp']} {nets['ibias_reg']} {nets['ibias_ls']} vdd 0 bias",
             f"vmeter ibias_out {output} 0"]
    for net in ("ibias_cp", "ibias_reg", "ibias_ls"):
        if net != output:
            lines.append(f"xd_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1")

    # the operating point would otherwise find the bias cell's zero-current state
    nodes = {net: BIAS_GATE_V for net in ("ibias_cp", "ibias_reg", "ibias_ls")}
    nodes.update({"xbias.vn": BIAS_VN_V, "xbias.vp": BIAS_VP_V})
    lines.append(".nodeset " + " ".join(f"v({net})={level}" for net, level in nodes.items()))
    return lines


def regulator_deck(sim, band, vctrl_v, current=None):
    vdd = sim.corner.vdd
    opened, feedback = open_regulator(sim.netlist.read_text())
    extra = "" if feedback == "vreg" else " fbnet"
    fed = "vreg" if feedback == "vreg" else "fbnet"
    return "\n".join([opened, f"vdd vdd 0 {vdd:.4f}",
                      f"vctrl vctrl 0 {vctrl_v:.4f}"] + tie_lines(vdd) + bias_lines("ibias_reg", current) + [
        f"xreg vctrl vreg tie1 ibias_reg vdd 0 vfb{extra} reg_open",
        f"vinj vfb {fed} dc 0 ac 1",
        f"xring vreg {band_nets(band)} tie1 ring_out 0 ring",
        "cw_bias ibias_reg 0 30f",
    ])


def loop_crossover(f, gain):
    """(unity-gain frequency, phase margin in degrees) of a loop gain that starts above one"""
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or len(below) == 0:
        raise SimulationError("the loop gain does not cross unity inside the sweep")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1])))
    phase = np.unwrap(np.angle(gain[: k + 1]))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossing, 180 + math.degrees(at)


def regulator(sim, band, vctrl_v):
    """loop-gain crossover of the regulator with the ring as its load, and vreg noise with the bias cell
    and with an ideal bias current"""
    _, feedback = open_regulator(sim.netlist.read_text())
    fed = "vreg" if feedback == "vreg" else "fbnet"
    control = ["op", "let ibias_dc = i(vmeter)", "print ibias_dc", f"let feedback_share = v({fed}) / v(vreg)",
               "print feedback_share", "ac dec 40 1e4 3e9", "set wr_singlescale", "set wr_vecnames",
               f"wrdata noise_regulator_ac.txt real(v({fed})) imag(v({fed})) real(v(vfb)) imag(v(vfb))",
               "destroy all"] + noise_command("vreg", "vinj", "noise_regulator")
    result = sim.run("noise_regulator", regulator_deck(sim, band, vctrl_v), "\n".join(control))
    table = read_table(sim.path("noise_regulator_ac.txt"))
    columns = list(table.values())
    f = columns[0]
    returned = columns[1] + 1j * columns[2]
    vfb = columns[3] + 1j * columns[4]
    loop_gain = -returned / vfb
    crossover_hz, margin = loop_crossover(f, loop_gain)

    # vreg follows vctrl through the feedback divider, if the cell has one
    share = result["feedback_share"]
    if not 0.2 < share <= 1.0001:
        raise SimulationError(f"the regulator feeds back {share:.3f} of vreg")
    follower = float(abs(loop_gain[0] / (1 + loop_gain[0]))) / share
    f_noise, with_bias = read_spectrum(sim, "noise_regulator")

    current = abs(result["ibias_dc"])
    sim.run("noise_regulator_ideal", regulator_deck(sim, band, vctrl_v, current),
            "\n".join(noise_command("vreg", "vinj", "noise_regulator_ideal")))
    _, alone = read_spectrum(sim, "noise_regulator_ideal")
    return {"crossover_hz": crossover_hz, "margin_deg": margin, "follower_gain": follower, "f_hz": f_noise,
            "regulator_v2": alone, "bias_v2": np.maximum(with_bias - alone, 0.0)}


def pump_deck(sim, icp_code, vctrl_v, current=None):
    vdd = sim.corner.vdd
    codes = " ".join(f"tie{b}" for b in bits(icp_code, 4))
    return "\n".join([f"vdd vdd 0 {vdd:.4f}"] + tie_lines(vdd) + bias_lines("ibias_cp", current) + [
        f"xcp tie1 tie0 tie1 tie0 {codes} tie1 ibias_cp vctrl vdd 0 cp",
        f"vh vctrl 0 {vctrl_v:.4f} ac 1", "hsense sense 0 vh 1", "cw_bias ibias_cp 0 30f",
    ])


def pump(sim, icp_code, vctrl_v):
    """noise current density into vctrl with UP and DN both on, with the bias cell and with an ideal bias"""
    control = ["op", "let ibias_dc = i(vmeter)", "print ibias_dc"] + noise_command("sense", "vh", "noise_pump")
    result = sim.run("noise_pump", pump_deck(sim, icp_code, vctrl_v), "\n".join(control))
    f, with_bias = read_spectrum(sim, "noise_pump")
    current = abs(result["ibias_dc"])
    sim.run("noise_pump_ideal", pump_deck(sim, icp_code, vctrl_v, current),
            "\n".join(noise_command("sense", "vh", "noise_pump_ideal")))
    _, alone = read_spectrum(sim, "noise_pump_ideal")
    return {"f_hz": f, "pump_a2": alone, "bias_a2": np.maximum(with_bias - alone, 0.0)}


def filter_noise(sim, vctrl_v):
    """open-circuit noise density at vctrl of the released filter, in V^2/Hz"""
    vdd = sim.corner.vdd
    lines = [f"vdd vdd 0 {vdd:.4f}", f"vdac dacout 0 {vctrl_v:.4f} ac 1"] + tie_lines(vdd) + [
        "xlpf vctrl tie0 tie0 dacout vdd 0 lpf", "cw_vctrl vctrl 0 40f", f".nodeset v(vctrl)={vctrl_v:.4f}"]
    sim.run("noise_filter", "\n".join(lines), "\n".join(noise_command("vctrl", "vdac", "noise_filter")))
    return read_spectrum(sim, "noise_filter")


def logic_stage(sim):
    """(white noise current density in A^2/Hz, current in A) of a kit inverter pulling its output
    through half the rail"""
    vdd = sim.corner.vdd
    lines = [f"vdd vdd 0 {vdd:.4f}", f"vin in 0 {vdd:.4f} ac 1",
             "xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_2",
             f"vh out 0 {vdd / 2:.4f}", "hsense sense 0 vh 1"]
    control = ["op", "let stage_current = i(vh)", "print stage_current"]
    control += noise_command("sense", "vin", "noise_logic")
    result = sim.run("noise_logic", "\n".join(lines), "\n".join(control))
    f, density = read_spectrum(sim, "noise_logic")
    return float(np.interp(WHITE_HZ, f, density)), abs(result["stage_current"])


def edge_jitter_s(density, current, load_f=LOGIC_LOAD_F, vdd=1.8, stages=LOGIC_STAGES):
    """rms time error of one comparison: stages in series, each integrating white noise over its edge"""
    crossing = load_f * (vdd / 2) / current
    return math.sqrt(stages * density * crossing / 2) / current


# phase noise and jitter

def ring_phase_noise(f, densities, phase, h, bias_phases, nodes=len(RING_NODES)):
    """free-running phase noise density in rad^2/Hz from the noise current at each bias point;
    the white part adds over the cycle, the rest (flicker) adds coherently through the mean of h"""
    weights = np.interp(bias_phases, phase, h, period=1.0)
    white = np.array([np.interp(WHITE_HZ, f, row) for row in densities])
    excess = np.sqrt(np.maximum(densities - white[:, None], 0.0))
    effective = np.mean(weights**2 * white) + np.mean(weights[:, None] * excess, axis=0) ** 2
    return nodes * effective / (2 * math.pi * f) ** 2


def closed_loop(p, band, vctrl, icp, f):
    gain = model.open_loop(p, band, vctrl, icp, f)
    return gain / (1 + gain), 1 / (1 + gain)


def shaped(p, band, vctrl, icp, f, spectra):
    """closed-loop phase noise at the ring in rad^2/Hz for each source; spectra holds
    ring and regulator phase noise (rad^2/Hz), regulator bias (V^2/Hz at vreg), pump and pump bias
    (A^2/Hz into vctrl), filter (V^2/Hz at vctrl) and the divider edge jitter in s"""
    low, high = closed_loop(p, band, vctrl, icp, f)
    s = 2j * math.pi * f
    kvco = model.kvco(p, band, vctrl)
    kvreg = kvco / p.regulator_gain_v_per_v
    regulator_lag = 1 / (1 + s * p.regulator_tau_s)
    from_vreg = (kvreg / f) ** 2
    from_current = np.abs(2 * math.pi * p.n / icp * low) ** 2
    f_out = p.n * p.f_ref_hz
    return {
        "ring": spectra["ring"] * np.abs(high) ** 2,
        "regulator": spectra["regulator_v2"] * from_vreg * np.abs(high) ** 2,
        "pump": spectra["pump_a2"] * from_current,
        "filter": spectra["filter_v2"] * np.abs(kvco * regulator_lag / f * high) ** 2,
        "bias": spectra["bias_v2"] * from_vreg * np.abs(high) ** 2 + spectra["bias_a2"] * from_current,
        "dividers": (2 * math.pi * f_out) ** 2 * 2 * spectra["edge_jitter_s"] ** 2 / p.f_ref_hz
        * np.abs(low) ** 2 * np.ones_like(f),
    }


def integrate(f, density, band=JITTER_BAND_HZ):
    """integral of a density over band, log-log between the given points"""
    grid = np.geomspace(band[0], band[1], 2000)
    if f[0] > band[0] or f[-1] < band[1]:
        raise ValueError("the density does not cover the integration band")
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def jitter_s(f, density, f_out, band=JITTER_BAND_HZ):
    return math.sqrt(integrate(f, density, band)) / (2 * math.pi * f_out)


def pump_duty_density(f, density, duty):
    """average density of a pump that conducts for a share duty of every cycle: white noise scales
    with duty, a slow (flicker) part with its square"""
    white = np.interp(WHITE_HZ, f, density)
    return duty * white + duty**2 * np.maximum(density - white, 0.0)


def estimate(sim, p, chosen, vreg_v, regulator_result):
    """phase noise by source at the ring output and the integrated jitter, for the loop at chosen"""
    band, vctrl, icp = chosen["band"], chosen["vctrl_v"], chosen["icp_a"]
    f_out = p.n * p.f_ref_hz

    sensitivity_result = isf(sim, band, vreg_v, f_out)
    f, densities = ring_noise(sim, band, vreg_v, sensitivity_result["bias_v"])
    bias_phases = np.arange(PHASES) / PHASES
    ring_open = ring_phase_noise(f, densities, sensitivity_result["phase"], sensitivity_result["h_rad_per_c"],
                                 bias_phases)

    pumped = pump(sim, chosen["icp_code"], vctrl)
    duty = p.pfd_reset_s / p.t_ref_s
    f_filter, filter_v2 = filter_noise(sim, vctrl)
    stage_density, stage_current = logic_stage(sim)
    edge = edge_jitter_s(stage_density, stage_current, vdd=sim.corner.vdd)

    spectra = {
        "ring": ring_open,
        "regulator_v2": regulator_result["regulator_v2"],
        "bias_v2": regulator_result["bias_v2"],
        "pump_a2": pump_duty_density(f, pumped["pump_a2"], duty),
        "bias_a2": pump_duty_density(f, pumped["bias_a2"], duty),
        "filter_v2": filter_v2,
        "edge_jitter_s": edge,
    }
    closed = shaped(p, band, vctrl, icp, f, spectra)
    total = sum(closed.values())

    figures = [("jitter_rms_ps", 1e12 * jitter_s(f, total, f_out))]
    figures += [(f"jitter_{name}_ps", 1e12 * jitter_s(f, closed[name], f_out)) for name in SOURCES]
    figures += [
        ("jitter_n", p.n),
        ("phase_noise_1mhz_dbc_hz", float(10 * np.log10(np.interp(1e6, f, total) / 2))),
        ("ring_free_running_1mhz_dbc_hz", float(10 * np.log10(np.interp(1e6, f, ring_open) / 2))),
        ("isf_rms_rad_per_fc", 1e-15 * float(np.sqrt(np.mean(sensitivity_result["h_rad_per_c"] ** 2)))),
        ("isf_mean_rad_per_fc", 1e-15 * float(np.mean(sensitivity_result["h_rad_per_c"]))),
        ("isf_kicks", len(sensitivity_result["h_rad_per_c"])),
        ("divider_edge_jitter_fs", 1e15 * edge),
    ]
    write_spectra(sim.path(f"phase_noise_{sim.corner.name}.csv"), f, closed, total, sim.corner.name)
    return figures


def write_spectra(path, f, closed, total, corner):
    """single-sideband phase noise in dBc/Hz by source, an estimate from .noise and the ISF"""
    names = list(closed)
    lines = [f"# generated by the model bench (dorac/noise.py) at {corner}, N = 16",
             "# estimate from .noise of every block and the ring's impulse sensitivity, closed loop, dBc/Hz",
             "frequency_hz,total," + ",".join(names)]
    for k in range(len(f)):
        values = [total[k]] + [closed[name][k] for name in names]
        lines.append(f"{f[k]:.6e}," + ",".join(f"{10 * math.log10(max(v, 1e-300) / 2):.3f}" for v in values))
    path.write_text("\n".join(lines) + "\n")
