import math
import re
from dataclasses import replace

import numpy as np

from dorac import model
from dorac.measure import crossings, period
from dorac.spice import SimulationError, print_figures, read_table

F_REF_HZ = 50e6
N_VALUES = range(8, 17)
TUNING_VCTRLS = tuple(np.round(np.linspace(0.80, 1.30, 6), 3))

# ring edge to fb edge at the PFD through the level shifter, sector buffer, grid, tap and dividers;
# this is the loop model's own estimate and is not simulated here
LATENCY_S = 1.5e-9

# CLOSE releases the dividers on a ref edge with the PFD held clear, and the first fb edge follows
# 2M clk edges and the divider delay later, against the next ref edge; the delay spans the corners
# (0.58 ns tt, 0.78 ns ss in the dividers bench) with margin, and 2 ns either way covers a stale preset
DIVIDER_DELAYS_S = (0.3e-9, 1.0e-9)
PRESET_ERRORS_S = (-2e-9, 2e-9)
RELOCK_CYCLES = 150
RELOCK_CYCLES_LONG = 400

# tuning staircase, rising only because the regulator pulls vreg up fast but lets the ring discharge it
TUNING_START_S = 15e-9
TUNING_SETTLE_S = 20e-9
TUNING_READ_S = 10e-9
TUNING_STEP_S = 20e-12
VREG_START_SHORTFALL_V = 0.02
STOP_TAILS_S = (7.4e-12, 32.6e-12, 45.8e-12)

REGULATOR_BAND = 3
REGULATOR_VCTRL = 1.05
REGULATOR_STEP_V = 0.01
REGULATOR_STEPS_S = (30e-9, 70e-9)
REGULATOR_STOP_S = 110e-9

RESET_CYCLES = 5
RESET_SKIPPED = 2

FILTER_BIAS_V = 1.05
FILTER_BAND_HZ = (10e3, 200e6)
VCTRL_WIRE_F = 40e-15
DACOUT_WIRE_F = 30e-15


# filter by small-signal admittance

def filter_deck(vdd):
    lines = [
        f"vrail vdd_lpf 0 {vdd:.4f}",
        f"vlogic logic 0 {vdd:.4f}",
        "vs_preset s_preset 0 0",
        "xb_preset s_preset 0 0 logic logic preset sky130_fd_sc_hd__buf_2",
        "xlpf vctrl preset dacout vdd_lpf 0 lpf",
        # dacout sits at the vctrl level, where the DAC leaves it after the preset
        f"vdacout dacout 0 {FILTER_BIAS_V}",
        f"vprobe vctrl 0 dc {FILTER_BIAS_V} ac 1",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE_F}",
        f"cw_dacout dacout 0 {DACOUT_WIRE_F}",
        f".ac dec 10 {FILTER_BAND_HZ[0]:.3e} {FILTER_BAND_HZ[1]:.3e}",
    ]
    return "\n".join(lines)


def fit_filter(f_hz, admittance):
    """R, C1 and C2 of R+C1 in parallel with C2 from Y(f), by linear least squares on
    Y (1 + s a) = s b + s^2 c with a = R C1, b = C1 + C2, c = R C1 C2"""
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    s = 1j * omega

    # rows scaled by |Y| so every frequency counts alike
    columns = np.stack([-s * y, s, -(omega**2) * np.ones_like(y)], axis=1)
    weight = 1 / np.abs(y)
    matrix = columns * weight[:, None]
    target = y * weight
    real = np.vstack([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(real, axis=0)
    solution, *_ = np.linalg.lstsq(real / scale, rhs, rcond=None)
    a, b, c = solution / scale
    if a <= 0 or b <= 0 or c <= 0:
        raise SimulationError(f"filter fit gave a={a:.3e}, b={b:.3e}, c={c:.3e}")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise SimulationError(f"filter fit gave C1 {c1:.3e} F")
    r = a / c1

    fitted = s * c2 + 1 / (r + 1 / (s * c1))
    residual = float(np.max(np.abs(fitted - y) / np.abs(y)))
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2, "fit_error": residual}


def filter_values(sim):
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               "wrdata model_filter.txt real(i(vprobe)) imag(i(vprobe))"]
    sim.run("model_filter", filter_deck(sim.corner.vdd), "\n".join(control))
    table = read_table(sim.path("model_filter.txt"))
    names = list(table)
    if len(names) != 3:
        raise SimulationError(f"model_filter.txt holds columns {names}")
    f_hz = table[names[0]]
    admittance = -(table[names[1]] + 1j * table[names[2]])
    values = fit_filter(f_hz, admittance)
    if values["fit_error"] > 0.05:
        raise SimulationError(f"filter admittance departs {100 * values['fit_error']:.1f} % from R, C1, C2")
    return values


# ring tuning and regulator, on the ring bench's chain

def _staircase(levels):
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        begin = TUNING_START_S + index * (TUNING_SETTLE_S + TUNING_READ_S)
        points += [(begin, levels[index - 1]), (begin + 1e-9, level)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def _vreg_start(vctrl):
    return f".ic v(vreg)={vctrl - VREG_START_SHORTFALL_V:.4f}"


def _transient(sim, name, circuit, stop, saved):
    """transient at the tuning step, ended a fraction of a step past stop"""
    # ngspice aborts with a timestep too small when whole maximum steps end one rounding error short of
    # the stop time (seen at ss), so the tail is never a whole step and a run that fails there is repeated
    for tail in STOP_TAILS_S:
        end = stop + tail
        control = [f"tran {TUNING_STEP_S:.3e} {end:.6e} 0 {TUNING_STEP_S:.3e}", "set wr_singlescale",
                   "set wr_vecnames", f"wrdata {name}.txt {saved}"]
        try:
            sim.run(name, circuit, "\n".join(control))
            return read_table(sim.path(f"{name}.txt"))
        except SimulationError:
            log = sim.path(f"{name}.log").read_text()
            match = re.search(r"Timestep too small; time = (\S+),", log)
            if not match or abs(float(match.group(1)) - end) > TUNING_STEP_S:
                raise
    raise SimulationError(f"{name}: timestep too small at the stop time with every tail")


def tuning(sim, bands=range(model.BANDS), vctrls=TUNING_VCTRLS):
    """grid frequency in Hz for every band and vctrl, read at the level shifter output"""
    from dorac import ring

    vctrls = [float(v) for v in vctrls]
    stop = TUNING_START_S + len(vctrls) * (TUNING_SETTLE_S + TUNING_READ_S)
    spans = [(TUNING_START_S + index * (TUNING_SETTLE_S + TUNING_READ_S) + TUNING_SETTLE_S,
              TUNING_START_S + (index + 1) * (TUNING_SETTLE_S + TUNING_READ_S)) for index in range(len(vctrls))]
    table = np.zeros((len(bands), len(vctrls)))
    for row, band in enumerate(bands):
        name = f"model_tuning_band{band}"
        circuit = ring.chain(sim, band, f"vctrl vctrl 0 pwl({_staircase(vctrls)})") + "\n" + _vreg_start(vctrls[0])
        waves = _transient(sim, name, circuit, stop, "v(ls_out) v(vreg) v(vclk)")
        points = ring.read_points(waves, spans)
        table[row] = [point["frequency"] for point in points]
    return table


def _ring_average(t, v, ring_period, begin, end):
    grid = np.arange(begin, end, ring_period / 20)
    smooth = np.convolve(np.interp(grid, t, v), np.ones(20) / 20, mode="valid")
    return grid[19:] - ring_period / 2, smooth


def regulator(sim):
    """follower gain and the slower first-order time constant of 10 mV steps up and down"""
    from dorac import ring

    up_at, down_at = REGULATOR_STEPS_S
    low, high = REGULATOR_VCTRL, REGULATOR_VCTRL + REGULATOR_STEP_V
    vctrl = (f"vctrl vctrl 0 pwl(0 {low:.4f} {up_at:.4e} {low:.4f} {up_at + 50e-12:.4e} {high:.4f} "
             f"{down_at:.4e} {high:.4f} {down_at + 50e-12:.4e} {low:.4f})")
    circuit = ring.chain(sim, REGULATOR_BAND, vctrl) + "\n" + _vreg_start(low)
    table = _transient(sim, "model_regulator", circuit, REGULATOR_STOP_S, "v(ring_out) v(vreg)")
    t, vreg = table["time"], table["v(vreg)"]

    quiet = (t > up_at - 15e-9) & (t < up_at)
    ring_period = period(t[quiet], table["v(ring_out)"][quiet], float(np.mean(vreg[quiet])) / 2)
    centre, smooth = _ring_average(t, vreg, ring_period, up_at - 15e-9, REGULATOR_STOP_S)

    def level(end):
        keep = (centre > end - 10e-9) & (centre < end)
        return float(np.mean(smooth[keep]))

    before, after, back = level(up_at), level(down_at), level(REGULATOR_STOP_S)
    if abs(back - before) > 0.2 * abs(after - before):
        raise SimulationError(f"vreg did not return after the step: {before:.4f} V, then {back:.4f} V")
    taus = []
    for start, end, first, last in ((up_at, down_at, before, after), (down_at, REGULATOR_STOP_S, after, back)):
        keep = (centre > start) & (centre < end)
        share = (smooth[keep] - first) / (last - first)
        rise10 = crossings(centre[keep], share, 0.1)
        rise90 = crossings(centre[keep], share, 0.9)
        if len(rise10) == 0 or len(rise90) == 0:
            raise SimulationError(f"vreg step at {start * 1e9:.0f} ns has no 10 % or 90 % crossing")
        taus.append(float(rise90[0] - rise10[0]) / math.log(9))
    return {"follower_gain": (after - before) / REGULATOR_STEP_V, "tau_s": max(taus),
            "tau_up_s": taus[0], "tau_down_s": taus[1]}


# PFD reset delay, on the divider bench's PFD deck

def pfd_reset_delay(sim):
    """overlap of the up and dn pulses with ref and fb in step, after the first cycles"""
    from dorac import dividers

    first = 2 * dividers.ARM_S
    rises = [first + k * dividers.T_REF_S for k in range(RESET_CYCLES)]
    stop = rises[-1] + dividers.T_REF_S
    _, waves = dividers.run_pfd(sim, "model_pfd", rises, rises, stop, dividers.step(0, dividers.ARM_S, 1))
    cycles = dividers.pfd_cycles(sim, waves)[RESET_SKIPPED:]
    if len(cycles) != RESET_CYCLES - RESET_SKIPPED:
        raise SimulationError(f"{len(cycles)} PFD cycles read, {RESET_CYCLES - RESET_SKIPPED} expected")
    return float(np.mean([(cycle["up"] + cycle["dn"]) / 2 for cycle in cycles]))


# loop parameters from the block benches

def parameters(sim):
    from dorac import pump

    reset = pfd_reset_delay(sim)
    filters = filter_values(sim)
    currents = [pump.pump_current(sim, code) for code in range(model.PUMP_CODES)]
    levels = pump.dac_levels(sim, list(range(model.DAC_CODES)))
    regulator_figures = regulator(sim)
    table = tuning(sim)

    up = float(np.mean([c[0] for c in currents]))
    down = float(np.mean([c[1] for c in currents]))
    return model.LoopParameters(
        tuning_vctrl_v=np.array(TUNING_VCTRLS),
        tuning_hz=table,
        f_ref_hz=F_REF_HZ,
        regulator_gain_v_per_v=regulator_figures["follower_gain"],
        regulator_tau_s=regulator_figures["tau_s"],
        pump_up_a=up,
        pump_down_a=down,
        r_ohm=filters["r_ohm"],
        c1_f=filters["c1_f"],
        c2_f=filters["c2_f"],
        pfd_reset_s=reset,
        latency_s=LATENCY_S,
        dac_levels_v=tuple(float(v) for v in levels),
        icp_per_code_a=tuple(float((c[0] + c[1]) / 2) for c in currents),
    ), currents


# presets and figures for one N

def _at_code(p, currents, icp_code):
    up, down = currents[icp_code]
    return replace(p, pump_up_a=float(up), pump_down_a=float(down))


def _locking_vctrl(p, band, target_hz):
    sweep = np.linspace(p.tuning_vctrl_v[0], p.tuning_vctrl_v[-1], 2001)
    frequencies = model.ring_frequency(p, band, sweep)
    return float(sweep[int(np.argmin(np.abs(frequencies - target_hz)))])


def choose(p, n, currents=None):
    p = replace(p, n=n)
    band, dac_code, icp_code = model.calibrate(p)
    if currents is not None:
        p = _at_code(p, currents, icp_code)
    vctrl = _locking_vctrl(p, band, n * p.f_ref_hz)
    return p, {
        "n": n,
        "band": band,
        "dac_code": dac_code,
        "dac_v": float(p.dac_levels_v[dac_code]),
        "icp_code": icp_code,
        "icp_a": float(p.icp_per_code_a[icp_code]),
        "vctrl_v": vctrl,
        "kvco_hz_per_v": float(model.kvco(p, band, vctrl)),
        "r_ohm": float(p.r_ohm),
    }


def presets(source, n):
    """band, DAC and pump codes for n times the reference, from a Simulator or from LoopParameters"""
    if isinstance(source, model.LoopParameters):
        return choose(source, n)[1]
    p, currents = parameters(source)
    return choose(p, n, currents)[1]


def wake_errors(n):
    """phase errors at the first PFD comparison after a wake, fb minus ref"""
    grid_period = 1 / (n * F_REF_HZ)
    swallowed = (2 * (n // 2) - n) * grid_period
    return tuple(swallowed + delay for delay in DIVIDER_DELAYS_S) + PRESET_ERRORS_S


def relock(p, chosen, n):
    """worst relock time in s over the starting errors and the error that gave it, or None with
    the error that never relocked"""
    worst = None
    for error in wake_errors(n):
        time = None
        for cycles in (RELOCK_CYCLES, RELOCK_CYCLES_LONG):
            try:
                time = model.relock_time(p, chosen["band"], chosen["dac_code"], chosen["icp_a"], error,
                                         cycles=cycles)
                break
            except ValueError:
                continue
        if time is None:
            return None, error
        if worst is None or time > worst[0]:
            worst = (time, error)
    return worst


def loop_figures(p, n, currents):
    """(judged rows, per-N detail, failure or None) for one N"""
    try:
        p, chosen = choose(p, n, currents)
    except model.CalibrationError as error:
        detail = [(f"band_n{n}", error.band), (f"dac_code_n{n}", error.dac_code), (f"calibration_failed_n{n}", 1)]
        return [], detail, f"N={n}: {error}"

    band, vctrl = chosen["band"], chosen["vctrl_v"]
    bandwidth, margin = model.crossover(p, band, vctrl, chosen["icp_a"])
    judged = [("bandwidth_mhz", bandwidth / 1e6), ("phase_margin_deg", margin)]
    detail = [
        (f"band_n{n}", band),
        (f"dac_code_n{n}", chosen["dac_code"]),
        (f"icp_code_n{n}", chosen["icp_code"]),
        (f"icp_n{n}_ua", chosen["icp_a"] * 1e6),
        (f"dac_n{n}_v", chosen["dac_v"]),
        (f"vctrl_n{n}_v", vctrl),
        (f"kvco_n{n}_mhz_per_v", model.kvco(p, band, vctrl) / 1e6),
        (f"bandwidth_n{n}_mhz", bandwidth / 1e6),
        (f"phase_margin_n{n}_deg", margin),
    ]

    relock_s, start_error = relock(p, chosen, n)
    if relock_s is None:
        detail.append((f"relock_failed_n{n}", 1))
        return judged, detail, f"N={n}: not relocked in {RELOCK_CYCLES_LONG} cycles from {start_error * 1e9:g} ns"
    judged.append(("relock_us", relock_s * 1e6))
    detail += [(f"relock_n{n}_us", relock_s * 1e6), (f"relock_start_error_n{n}_ns", start_error * 1e9)]
    return judged, detail, None


def block_figures(p, currents):
    table = p.tuning_hz
    return [
        ("tuning_fmin_mhz", float(np.min(table)) / 1e6),
        ("tuning_fmax_mhz", float(np.max(table)) / 1e6),
        ("regulator_gain", p.regulator_gain_v_per_v),
        ("regulator_tau_ns", p.regulator_tau_s * 1e9),
        ("icp_code0_ua", p.icp_per_code_a[0] * 1e6),
        ("icp_code15_ua", p.icp_per_code_a[-1] * 1e6),
        ("pump_up_down_pct", 100 * max(abs(u - d) / ((u + d) / 2) for u, d in currents)),
        ("dac_code0_v", p.dac_levels_v[0]),
        ("dac_code63_v", p.dac_levels_v[-1]),
        ("r_kohm", p.r_ohm / 1e3),
        ("c1_pf", p.c1_f * 1e12),
        ("c2_pf", p.c2_f * 1e12),
        ("pfd_reset_ps", p.pfd_reset_s * 1e12),
    ]


def measure(sim):
    p, currents = parameters(sim)
    __import__("dorac.parameters_file").parameters_file.write(p, sim.path("loop_parameters.json"), corner=sim.corner.name)
    figures = block_figures(p, currents)
    failed = []
    for n in N_VALUES:
        judged, detail, failure = loop_figures(p, n, currents)
        figures += judged + detail
        if failure:
            failed.append(failure)
    figures.append(("cpu_s", sim.cpu_seconds))

    # a missing figure would leave its row unjudged for that N, so the bench fails after printing the rest
    if failed:
        print_figures("model", figures)
        raise SimulationError("; ".join(failed))
    return figures
