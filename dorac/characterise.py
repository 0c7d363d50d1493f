import math
import re
from dataclasses import replace

import numpy as np

from dorac import model, parameters_file
from dorac.spice import SimulationError, print_figures, read_table

F_REF_HZ = 50e6
N_VALUES = range(8, 17)
TUNING_VCTRLS = tuple(np.round(np.linspace(0.80, 1.30, 5), 3))

WAKE_N = 16

# CLOSE releases the dividers on a ref edge with the PFD held clear, and the first fb edge follows
# 2M clk edges and the divider delay later, against the next ref edge; the delay spans the corners
# (0.58 ns tt, 0.78 ns ss in the dividers bench) with margin, and 2 ns either way covers a stale preset
DIVIDER_DELAYS_S = (0.3e-9, 1.0e-9)
PRESET_ERRORS_S = (-2e-9, 2e-9)
RELOCK_CYCLES = 150
RELOCK_CYCLES_LONG = 400

# tuning staircase, rising only because the regulator pulls vreg up fast but lets the ring discharge it
# the read window holds two periods of band 7 down to 100 MHz (129 MHz at 0.80 V at ss and -40 C)
TUNING_START_S = 15e-9
TUNING_SETTLE_S = 20e-9
TUNING_READ_S = 20e-9
TUNING_LEAST_PERIODS = 2
TUNING_STEP_S = 25e-12
VREG_START_SHORTFALL_V = 0.02
STOP_TAILS_S = (7.4e-12, 32.6e-12, 45.8e-12)

RESET_CYCLES = 3
RESET_SKIPPED = 2
RESET_ARM_S = 5e-9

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


def tuning(sim, bands=range(model.BANDS), vctrls=TUNING_VCTRLS, prefix="model_tuning"):
    """grid frequency in Hz for every band and vctrl, read at the level shifter output"""
    from dorac import ring

    vctrls = [float(v) for v in vctrls]
    stop = TUNING_START_S + len(vctrls) * (TUNING_SETTLE_S + TUNING_READ_S)
    spans = [(TUNING_START_S + index * (TUNING_SETTLE_S + TUNING_READ_S) + TUNING_SETTLE_S,
              TUNING_START_S + (index + 1) * (TUNING_SETTLE_S + TUNING_READ_S)) for index in range(len(vctrls))]
    table = np.zeros((len(bands), len(vctrls)))
    for row, band in enumerate(bands):
        name = f"{prefix}_band{band}"
        circuit = ring.chain(sim, band, f"vctrl vctrl 0 pwl({_staircase(vctrls)})") + "\n" + _vreg_start(vctrls[0])
        waves = _transient(sim, name, circuit, stop, "v(ls_out) v(vreg) v(vclk)")
        points = ring.read_points(waves, spans)
        table[row] = [point["frequency"] for point in points]
        short = [v for v, f in zip(vctrls, table[row]) if f * TUNING_READ_S < TUNING_LEAST_PERIODS]
        if short:
            raise SimulationError(f"{name}: the {TUNING_READ_S * 1e9:.0f} ns read window holds fewer than "
                                  f"{TUNING_LEAST_PERIODS} periods at vctrl {', '.join(f'{v:.2f}' for v in short)} V")
    return table


# PFD reset delay, on the divider bench's PFD deck

def pfd_reset_delay(sim):
    """overlap of the up and dn pulses with ref and fb in step, after the first cycles"""
    from dorac import dividers

    first = 2 * RESET_ARM_S
    rises = [first + k * dividers.T_REF_S for k in range(RESET_CYCLES)]

    # a stop on a whole number of 20 ps steps ends in a timestep too small at ff
    stop = rises[-1] + dividers.T_REF_S + STOP_TAILS_S[0]
    _, waves = dividers.run_pfd(sim, "model_pfd", rises, rises, stop, dividers.step(0, RESET_ARM_S, 1))
    cycles = dividers.pfd_cycles(sim, waves)[RESET_SKIPPED:]
    if len(cycles) != RESET_CYCLES - RESET_SKIPPED:
        raise SimulationError(f"{len(cycles)} PFD cycles read, {RESET_CYCLES - RESET_SKIPPED} expected")
    return float(np.mean([(cycle["up"] + cycle["dn"]) / 2 for cycle in cycles]))


# loop parameters from the block benches

_measured = {}


def charge_characteristic(sim, icp_code, vctrl):
    """the pump's net charge per reference cycle against phase offset at icp_code with vctrl held at
    vctrl, and the leakage on vctrl"""
    from dorac import pump

    result = pump.charge_characteristic(sim, vctrl, icp_code)
    offsets = np.asarray(result["offsets_s"], dtype=float)
    charge = np.asarray(result["charge_c"], dtype=float)
    if offsets.ndim != 1 or offsets.shape != charge.shape or len(offsets) < 3 or np.any(np.diff(offsets) <= 0):
        raise SimulationError("the pump's charge characteristic is not an increasing table of offsets")
    if not np.all(np.isfinite(charge)) or not math.isfinite(result["leakage_a"]):
        raise SimulationError("the pump's charge characteristic holds values that are not finite")
    if result.get("icp_code") != icp_code:
        raise SimulationError(f"the pump's charge characteristic names pump code {result.get('icp_code')}, "
                              f"not {icp_code}")
    return tuple(map(float, offsets)), tuple(map(float, charge)), float(result["leakage_a"])


def charge_table(sim, p, icp_code, vctrl, currents):
    """p with the pump's charge table measured at icp_code and vctrl, and that code's currents as the
    table's own pulse currents"""
    offsets, charge, leakage = charge_characteristic(sim, icp_code, vctrl)
    up, down = currents[icp_code]
    return replace(p, charge_offsets_s=offsets, charge_c=charge, pump_leakage_a=leakage,
                   charge_up_a=float(up), charge_down_a=float(down))


def parameters(sim, wake_deck=True):
    from dorac import noise, pump, wake

    start = sim.cpu_seconds
    reset = pfd_reset_delay(sim)
    filters = filter_values(sim)
    currents = [pump.pump_current(sim, code) for code in range(model.PUMP_CODES)]
    levels = pump.dac_levels(sim, list(range(model.DAC_CODES)))
    blocks = sim.cpu_seconds
    table = tuning(sim)
    tuned = sim.cpu_seconds

    up = float(np.mean([c[0] for c in currents]))
    down = float(np.mean([c[1] for c in currents]))
    p = model.LoopParameters(
        tuning_vctrl_v=np.array(TUNING_VCTRLS),
        tuning_hz=table,
        f_ref_hz=F_REF_HZ,
        pump_up_a=up,
        pump_down_a=down,
        r_ohm=filters["r_ohm"],
        c1_f=filters["c1_f"],
        c2_f=filters["c2_f"],
        pfd_reset_s=reset,
        dac_levels_v=tuple(float(v) for v in levels),
        icp_per_code_a=tuple(float((c[0] + c[1]) / 2) for c in currents),
    )

    # pump charge table, regulator loop gain and the wake, at the N = 16 codes and locking vctrl
    _, chosen = choose(p, WAKE_N, currents)
    p = charge_table(sim, p, chosen["icp_code"], chosen["vctrl_v"], currents)
    charged = sim.cpu_seconds
    regulator_result = noise.regulator(sim, chosen["band"], chosen["vctrl_v"])
    regulated = sim.cpu_seconds
    p = replace(
        p,
        regulator_gain_v_per_v=regulator_result["follower_gain"],
        regulator_tau_s=1 / (2 * math.pi * regulator_result["crossover_hz"]),
    )

    # the loop bench measures its own latency in lock and never wakes the loop
    woke = None
    if wake_deck:
        woke = wake.measure(sim, chosen["band"], chosen["dac_code"])
        p = _woken(p, woke)
    _measured[str(sim.folder)] = {
        "regulator": regulator_result, "wake": woke, "charge_table": (chosen["icp_code"], chosen["vctrl_v"]),
        "cpu": {"blocks": blocks - start, "tuning": tuned - blocks, "pump_charge": charged - tuned,
                "regulator": regulated - charged,
                "wake": sim.cpu_seconds - regulated},
    }
    return p, currents


def _woken(p, woke):
    return replace(
        p,
        latency_s=woke["latency_s"],
        wake_delay_s=woke["start_delay_s"],
        wake_vreg_time_s=tuple(map(float, woke["vreg_time_s"])),
        wake_vreg_excess_v=tuple(map(float, woke["vreg_excess_v"])),
        close_shift_time_s=tuple(map(float, woke["shift_time_s"])),
        close_shift_s=tuple(map(float, woke["shift_s"])),
    )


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


# stale DAC code: calibrated at one end of the rail and temperature ranges, woken at the other

STALE_PAIRS = ((1.71, 125.0), (1.89, -40.0))
STALE_VCTRLS = (0.80, 1.05, 1.30)


class Crossing:
    """the corner's process and passives at another rail and temperature"""

    def __init__(self, sim, vdd, temp):
        self.sim = sim
        self.corner = replace(sim.corner, vdd=vdd, temp=temp)
        self.folder, self.header, self.netlist = sim.folder, sim.header, sim.netlist

    def run(self, name, circuit, control, **options):
        return self.sim.run(name, circuit, f"option temp={self.corner.temp:g}\n" + control, **options)

    def path(self, name):
        return self.sim.path(name)


def stale_tables(sim, band):
    """the band's tuning at each end pair, every row of the table that band"""
    tables = []
    for index, (vdd, temp) in enumerate(STALE_PAIRS):
        row = tuning(Crossing(sim, vdd, temp), bands=[band], vctrls=STALE_VCTRLS, prefix=f"model_stale{index}")
        tables.append((vdd, np.repeat(row, model.BANDS, axis=0)))
    return tables


def stale_relock(p, chosen, tables, vdd):
    """for each way round, (relock in s or None, DAC code, ring frequency error at the wake in %):
    the code is found at one pair and the ring woken with it at the other"""
    band, n = chosen["band"], p.n
    target = n * p.f_ref_hz
    levels = np.asarray(p.dac_levels_v)
    results = []
    for (vdd_cal, table_cal), (vdd_wake, table_wake) in ((tables[0], tables[1]), (tables[1], tables[0])):
        # the DAC spans a share of the rail
        calibrated = replace(p, tuning_vctrl_v=np.array(STALE_VCTRLS), tuning_hz=table_cal)
        code = int(np.argmin(np.abs(model.ring_frequency(calibrated, band, levels * vdd_cal / vdd) - target)))
        woken = replace(p, tuning_vctrl_v=np.array(STALE_VCTRLS), tuning_hz=table_wake,
                        dac_levels_v=tuple(float(v) for v in levels * vdd_wake / vdd))
        error = 100 * (float(model.ring_frequency(woken, band, woken.dac_levels_v[code])) / target - 1)
        relocked, _ = relock(woken, dict(chosen, dac_code=code), n)
        results.append((relocked, code, error))
    return results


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
    closed_hz, peaking = model.closed_loop_response(p, band, vctrl, chosen["icp_a"])
    detail += [(f"closed_loop_bw_n{n}_mhz", closed_hz / 1e6), (f"peaking_n{n}_db", peaking)]

    relock_s, start_error = relock(p, chosen, n)
    # a loop that never relocks prints the simulated span as a lower bound, so the row fails and the bench
    # still judges the others
    if relock_s is None:
        bound_us = RELOCK_CYCLES_LONG / p.f_ref_hz * 1e6
        judged.append(("relock_us", bound_us))
        detail += [(f"relock_failed_n{n}", 1), (f"relock_start_error_n{n}_ns", start_error * 1e9)]
        return judged, detail, None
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
        ("regulator_crossover_mhz", 1e-6 / (2 * math.pi * p.regulator_tau_s)),
        ("icp_code0_ua", p.icp_per_code_a[0] * 1e6),
        ("icp_code15_ua", p.icp_per_code_a[-1] * 1e6),
        ("pump_up_down_pct", 100 * max(abs(u - d) / ((u + d) / 2) for u, d in currents)),
        ("dac_code0_v", p.dac_levels_v[0]),
        ("dac_code63_v", p.dac_levels_v[-1]),
        ("r_kohm", p.r_ohm / 1e3),
        ("c1_pf", p.c1_f * 1e12),
        ("c2_pf", p.c2_f * 1e12),
        ("pfd_reset_ps", p.pfd_reset_s * 1e12),
        ("latency_ns", p.latency_s * 1e9),
        ("wake_start_ns", p.wake_delay_s * 1e9),
        ("wake_close_ns", model.wake_close_s(p) * 1e9),
        ("pump_leakage_na", p.pump_leakage_a * 1e9),
        ("pump_characteristic_points", len(p.charge_offsets_s)),
    ] + characteristic_figures(p)


def characteristic_figures(p):
    """the pump table's charge at zero offset and the static offset it gives with the leakage"""
    if not len(p.charge_offsets_s):
        return []
    offsets = np.asarray(p.charge_offsets_s)
    charges = np.asarray(p.charge_c) + p.pump_leakage_a * p.t_ref_s
    slope = np.polyfit(offsets, charges, 1)[0]
    at_zero = float(np.interp(0.0, offsets, charges))
    figures = [("pump_charge_at_zero_fc", 1e15 * at_zero), ("pump_charge_slope_ua", 1e6 * slope)]
    if slope > 0:
        figures.append(("pump_static_offset_ps", -1e12 * at_zero / slope))
    return figures


def wake_figures(measured):
    woke, regulator_result = measured["wake"], measured["regulator"]
    after = woke["vreg_time_s"] >= woke["start_delay_s"]
    return [
        ("regulator_margin_deg", regulator_result["margin_deg"]),
        ("wake_vreg_v", woke["vreg_final_v"]),
        ("wake_vreg_excess_at_start_mv", 1e3 * float(woke["vreg_excess_v"][after][0])),
        ("wake_ring_mhz", woke["ring_hz"] / 1e6),
        ("wake_chain_delay_ns", woke["chain_delay_s"] * 1e9),
        ("wake_divider_delay_ns", woke["divider_delay_s"] * 1e9),
        ("wake_vclk_step_mv", 1e3 * woke["vclk_step_v"]),
        ("wake_edge_shift_ps", 1e12 * float(woke["shift_s"][np.argmax(np.abs(woke["shift_s"]))])),
    ]


def measure(sim):
    from dorac import noise

    p, currents = parameters(sim)
    parameters_file.write(p, sim.path("loop_parameters.json"), corner=sim.corner.name)
    measured = _measured[str(sim.folder)]
    figures = block_figures(p, currents) + wake_figures(measured)
    code, vctrl = measured["charge_table"]
    figures += [("pump_charge_icp_code", code), ("pump_charge_vctrl_v", vctrl)]
    failed = []
    for n in N_VALUES:
        judged, detail, failure = loop_figures(p, n, currents)
        figures += judged + detail
        if failure:
            failed.append(failure)

    # random jitter at 800 MHz, an estimate
    before = sim.cpu_seconds
    try:
        p16, chosen = choose(p, WAKE_N, currents)
        figures += noise.estimate(sim, p16, chosen, measured["wake"]["vreg_final_v"], measured["regulator"])
    except (SimulationError, model.CalibrationError, ValueError) as error:
        failed.append(f"noise estimate: {error}")
    noise_cpu = sim.cpu_seconds - before

    # relock with a DAC code left stale by the rail and temperature
    before = sim.cpu_seconds
    try:
        p16, chosen = choose(p, WAKE_N, currents)
        results = stale_relock(p16, chosen, stale_tables(sim, chosen["band"]), sim.corner.vdd)
        # a wake that never relocks prints the simulated span as a lower bound, as the relock row does
        bound_s = RELOCK_CYCLES_LONG / p.f_ref_hz
        times = []
        for way, (relocked, code, error) in zip(("cold", "hot"), results):
            figures += [(f"stale_dac_code_{way}", code), (f"stale_frequency_error_{way}_pct", error)]
            if relocked is None:
                figures.append((f"relock_stale_failed_{way}", 1))
                relocked = bound_s
            figures.append((f"relock_stale_{way}_us", relocked * 1e6))
            times.append(relocked)
        figures.append(("relock_stale_us", max(times) * 1e6))
    except (SimulationError, model.CalibrationError, ValueError) as error:
        failed.append(f"stale DAC code: {error}")
    cpu = dict(measured["cpu"], noise=noise_cpu, stale=sim.cpu_seconds - before)
    figures += [(f"cpu_{stage}_s", value) for stage, value in cpu.items()]
    figures.append(("cpu_s", sim.cpu_seconds))

    # a missing figure would leave its row unjudged for that N, so the bench fails after printing the rest
    if failed:
        print_figures("model", figures)
        raise SimulationError("; ".join(failed))
    return figures
