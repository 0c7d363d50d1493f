import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from dorac import model, parameters_file
from dorac.decks import VREG_START_SHORTFALL_V
from dorac.measure import crossings
from dorac.spice import SimulationError, print_figures, read_table

F_REF_HZ = 50e6
N_VALUES = range(8, 17)
# The pairs carry the gain at lock, so three levels serve the band and DAC searches. The top level stays just
# above the mid-code level at ff (1.12 V), because nearer the rail vreg takes over 150 ns to settle.
TUNING_VCTRLS = (0.85, 0.9875, 1.125)

WAKE_N = 16

# CLOSE releases the dividers on a ref edge with the PFD held clear, and the first fb edge follows
# 2M clk edges and the divider delay later, against the next ref edge; the delay spans the corners
# (0.58 ns tt, 0.78 ns ss in the dividers bench) with margin, and 2 ns either way covers a stale preset
DIVIDER_DELAYS_S = (0.3e-9, 1.0e-9)
PRESET_ERRORS_S = (-2e-9, 2e-9)
RELOCK_CYCLES = 150
RELOCK_CYCLES_LONG = 400

# tuning staircase waits, fixed part and regulator time constants
# vreg creeps for about 100 ns after the ring starts at 1.71 V and 125 C, while the ring's current still falls by
# about 2 % (band 0 at ss with low R and C). There the first read after 20 ns and four time constants moved
# 0.15 mV, so every staircase starts with the longer wait that the stale-code tables had.
# A band change moves the ring's load on vreg while the released bank plates recharge through their keepers,
# which conduct weakly once a plate nears the node's mean level. vreg still moved 0.108 mV (tt) and 0.181 mV
# (ss) across the read window of band 4 at 0.85 V after 8 and 14 ns.
START_WAIT = (40e-9, 6)
BAND_WAIT = (40e-9, 1)
STEP_WAIT = (25e-9, 2)
SLEW_S_PER_V = 250e-9

# the long window holds two periods down to 100 MHz (band 7 ran at 129 MHz at 0.80 V at ss and -40 C)
TUNING_READ_S = 20e-9
TUNING_FAST_READ_S = 10e-9
TUNING_FAST_BANDS = range(3)
TUNING_LEAST_PERIODS = 2
TUNING_STEP_S = 25e-12
VREG_SETTLED_V = 1e-4

# gain at lock
# pairs sit on a 5 mV grid, so nearby locks in different bands share a vctrl level
PAIR_GRID_V = 0.005
PAIR_READ_S = 6e-9
STOP_TAILS_S = (7.4e-12, 32.6e-12, 45.8e-12)

RESET_CYCLES = 3
RESET_SKIPPED = 2
RESET_ARM_S = 5e-9

FILTER_BIAS_V = 1.05
FILTER_BAND_HZ = (10e3, 200e6)
# With the fast-lock switch closed, R2 and the switch's own capacitance form a line from vctrl to C1 that the
# fit's three elements miss above some tens of MHz, so the fast fit stops at 50 MHz, over ten times its crossover.
FAST_FILTER_BAND_HZ = (10e3, 50e6)
VCTRL_WIRE_F = 40e-15
DACOUT_WIRE_F = 30e-15

# Each edge of the fast-lock switch is read against a held run over SWITCH_TAUS filter time constants, and a
# window whose vctrl has not settled is read again over a longer run, up to SWITCH_STRETCHES.
SWITCH_LEVELS_V = (0.85, 0.95, 1.05, 1.15, 1.25)
SWITCH_HOLD_S = 2e-9
SWITCH_AT_S = 5e-9
SWITCH_STEP_S = 10e-12
SWITCH_TAUS = 12
SWITCH_STRETCHES = (1, 2, 4)
SWITCH_SETTLED = 1e-3

# known charges on vctrl and C1 from current pulses, recovered to within SWITCH_CHECK_SHARE of the larger
SWITCH_CHECK_C = (25e-15, -15e-15)
SWITCH_CHECK_PULSE_S = 100e-12
SWITCH_CHECK_V = 1.05
SWITCH_CHECK_SHARE = 0.03

# filter by small-signal admittance

def filter_deck(vdd, fast=False):
    band = FAST_FILTER_BAND_HZ if fast else FILTER_BAND_HZ
    lines = [
        f"vrail vdd_lpf 0 {vdd:.4f}",
        f"vlogic logic 0 {vdd:.4f}",
        "vs_preset s_preset 0 0",
        "xb_preset s_preset 0 0 logic logic preset sky130_fd_sc_hd__buf_2",
        f"vs_fast s_fast 0 {vdd if fast else 0:.4f}",
        "xb_fast s_fast 0 0 logic logic fast sky130_fd_sc_hd__buf_2",
        "xlpf vctrl preset fast dacout vdd_lpf 0 lpf",
        # dacout sits at the vctrl level, where the DAC leaves it after the preset
        f"vdacout dacout 0 {FILTER_BIAS_V}",
        f"vprobe vctrl 0 dc {FILTER_BIAS_V} ac 1",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE_F}",
        f"cw_dacout dacout 0 {DACOUT_WIRE_F}",
        f".ac dec 10 {band[0]:.3e} {band[1]:.3e}",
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


def filter_values(sim, fast=False):
    """R, C1 and C2 fitted to the filter's admittance, with the fast-lock switch closed when fast is set"""
    name = "model_filter_fast" if fast else "model_filter"
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt real(i(vprobe)) imag(i(vprobe))"]
    sim.run(name, filter_deck(sim.corner.vdd, fast), "\n".join(control))
    table = read_table(sim.path(f"{name}.txt"))
    names = list(table)
    if len(names) != 3:
        raise SimulationError(f"{name}.txt holds columns {names}")
    f_hz = table[names[0]]
    admittance = -(table[names[1]] + 1j * table[names[2]])
    values = fit_filter(f_hz, admittance)
    if values["fit_error"] > 0.05:
        raise SimulationError(f"filter admittance departs {100 * values['fit_error']:.1f} % from R, C1, C2")
    return values


def probe_cell(netlist):
    """the lpf subcircuit as lpf_probe, with C1's node nc1 as a port of its own"""
    lines = Path(netlist).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+lpf\s", line, re.I)]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} lpf subcircuits in {netlist}")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f"the lpf subcircuit in {netlist} has no .ends")
    body = lines[start:end + 1]
    header = 1
    while header < len(body) and body[header].startswith("+"):
        header += 1
    if not any(re.search(r"\bnc1\b", line) for line in body[header:]):
        raise SimulationError("the lpf subcircuit has no node nc1")
    body[0] = re.sub(r"^(\.subckt\s+)lpf\b", r"\1lpf_probe", body[0], flags=re.I)
    return "\n".join(body[:header] + ["+ nc1"] + body[header:])


def switch_deck(netlist, vdd, vctrl, closed, toggled, injected=None):
    """the filter at vctrl from its operating point, released by an ideal switch at SWITCH_HOLD_S, with the
    fast-lock switch closed or open and toggled at SWITCH_AT_S when toggled is set; injected puts (charge on
    vctrl, charge on C1) in at SWITCH_AT_S through triangular current pulses"""
    from dorac import pump

    edges = {"fast": (int(closed), SWITCH_AT_S)} if toggled else {}
    levels = {"preset": 0} if toggled else {"preset": 0, "fast": int(closed)}
    lines = pump.logic_lines(vdd, levels, edges) + [
        probe_cell(netlist),
        f"vrail vdd_lpf 0 {vdd:.4f}",
        "xlpf vctrl preset fast dacout vdd_lpf 0 nc1 lpf_probe",
        f"vdacout dacout 0 {vctrl:.4f}",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE_F}",
        f"vhold held 0 {vctrl:.4f}",
        "shold held vctrl hold 0 hold_switch",
        ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12",
        f"vhold_control hold 0 pwl(0 1 {SWITCH_HOLD_S:.4e} 1 {SWITCH_HOLD_S + 10e-12:.4e} 0)",
    ]
    if injected:
        peak = SWITCH_CHECK_PULSE_S / 2
        for node, charge in zip(("vctrl", "nc1"), injected):
            lines.append(f"icheck_{node} 0 {node} pwl(0 0 {SWITCH_AT_S:.4e} 0 {SWITCH_AT_S + peak:.4e} "
                         f"{2 * charge / SWITCH_CHECK_PULSE_S:.6e} {SWITCH_AT_S + 2 * peak:.4e} 0)")
    return "\n".join(lines)


def switch_split(t, moved_vctrl, moved_c1, at_s, tau_s, c1_f, c2_f):
    """(charge on vctrl, charge on C1, share of its peak that vctrl's deviation keeps at the end) from the
    movement of both nodes against a held run. The total comes from the final levels and the vctrl share
    from the area of vctrl's deviation from its final value, which for a charge q_v on C2 and q_c on C1 is
    (q_v / C2 - (q_v + q_c) / (C1 + C2)) tau."""
    keep = t >= at_s
    t, moved_vctrl, moved_c1 = t[keep], moved_vctrl[keep], moved_c1[keep]
    total = c1_f * moved_c1[-1] + c2_f * moved_vctrl[-1]
    final = total / (c1_f + c2_f)
    deviation = moved_vctrl - final
    area = float(np.trapezoid(deviation, t))
    on_vctrl = c2_f * (area / tau_s + final)
    peak = float(np.max(np.abs(deviation)))
    left = max(abs(deviation[-1]), abs(moved_c1[-1] - final)) / peak if peak > 0 else 0.0
    return float(on_vctrl), float(total - on_vctrl), float(left)


def _switch_pair(sim, name, vctrl, closed, toggled, injected, stop):
    """vctrl's and C1's movement on a common grid from SWITCH_AT_S, the run against its held twin"""
    waves = []
    for kind, run_toggled, run_injected in (("held", False, None), ("moved", toggled, injected)):
        run = f"{name}_{kind}"
        control = [f"tran {SWITCH_STEP_S:.3e} {stop:.6e} 0 {SWITCH_STEP_S:.3e}", "set wr_singlescale",
                   "set wr_vecnames", f"wrdata {run}.txt v(vctrl) v(nc1)"]
        deck = switch_deck(sim.netlist, sim.corner.vdd, vctrl, closed, run_toggled, run_injected)
        sim.run(run, deck, "\n".join(control))
        waves.append(read_table(sim.path(f"{run}.txt")))
    grid = np.arange(SWITCH_AT_S, stop, SWITCH_STEP_S)
    held, moved = (
        {node: np.interp(grid, wave["time"], wave[f"v({node})"]) for node in ("vctrl", "nc1")} for wave in waves)
    return grid, moved["vctrl"] - held["vctrl"], moved["nc1"] - held["nc1"]


def switch_edge(sim, name, vctrl, closed, toggled, tau_s, filters, injected=None):
    """(charge on vctrl, charge on C1, settled share) of one edge or check, read again over longer runs while
    vctrl's deviation has not settled"""
    for stretch in SWITCH_STRETCHES:
        stop = SWITCH_AT_S + stretch * SWITCH_TAUS * tau_s
        grid, moved_vctrl, moved_c1 = _switch_pair(sim, f"{name}_x{stretch}", vctrl, closed, toggled, injected,
                                                   stop)
        split = switch_split(grid, moved_vctrl, moved_c1, SWITCH_AT_S, tau_s, filters["c1_f"], filters["c2_f"])
        if split[2] < SWITCH_SETTLED:
            return split
    raise SimulationError(f"{name}: vctrl keeps {100 * split[2]:.2f} % of its deviation after "
                          f"{SWITCH_STRETCHES[-1] * SWITCH_TAUS} filter time constants")


def filter_tau(filters, r_ohm=None):
    r_ohm = filters["r_ohm"] if r_ohm is None else r_ohm
    return r_ohm * filters["c1_f"] * filters["c2_f"] / (filters["c1_f"] + filters["c2_f"])


def switch_check(sim, filters, fast_filters):
    """largest error of the charges recovered from known pulses, as a share of the larger pulse, with the
    switch held open (R) and held closed (fast R)"""
    worst = 0.0
    scale = max(abs(charge) for charge in SWITCH_CHECK_C)
    for closed, r_ohm in ((False, filters["r_ohm"]), (True, fast_filters["r_ohm"])):
        name = f"model_switch_check_{'closed' if closed else 'open'}"
        on_vctrl, on_c1, _ = switch_edge(sim, name, SWITCH_CHECK_V, closed, False, filter_tau(filters, r_ohm),
                                         filters, injected=SWITCH_CHECK_C)
        error = max(abs(on_vctrl - SWITCH_CHECK_C[0]), abs(on_c1 - SWITCH_CHECK_C[1])) / scale
        if error > SWITCH_CHECK_SHARE:
            raise SimulationError(
                f"{name}: {1e15 * on_vctrl:.2f} fC on vctrl and {1e15 * on_c1:.2f} fC on C1 recovered for "
                f"{1e15 * SWITCH_CHECK_C[0]:.2f} and {1e15 * SWITCH_CHECK_C[1]:.2f} fC")
        worst = max(worst, error)
    return worst


def fast_switch(sim, filters, fast_filters, levels=SWITCH_LEVELS_V):
    """charges in C that the fast-lock switch leaves on vctrl and on C1 at each level as it opens (from closed,
    R after) and as it closes (from open, fast R after), the check's error and the largest settled share"""
    result = {"levels": tuple(levels), "check": switch_check(sim, filters, fast_filters), "left": 0.0}
    for edge, closed, r_ohm in (("open", True, filters["r_ohm"]), ("close", False, fast_filters["r_ohm"])):
        on_vctrl, on_c1 = [], []
        for vctrl in levels:
            name = f"model_switch_{edge}_{vctrl * 1e3:.0f}mv"
            charge_vctrl, charge_c1, left = switch_edge(sim, name, vctrl, closed, True, filter_tau(filters, r_ohm),
                                                        filters)
            on_vctrl.append(charge_vctrl)
            on_c1.append(charge_c1)
            result["left"] = max(result["left"], left)
        result[f"{edge}_vctrl"], result[f"{edge}_c1"] = tuple(on_vctrl), tuple(on_c1)
    return result


def switch_figures(switch):
    figures = [("fast_switch_check_error_pct", 100 * switch["check"]),
               ("fast_switch_settled_share", switch["left"])]
    for edge in ("open", "close"):
        for node in ("vctrl", "c1"):
            figures += [(f"fast_{edge}_{node}_{vctrl * 1e3:.0f}mv_fc", 1e15 * charge)
                        for vctrl, charge in zip(switch["levels"], switch[f"{edge}_{node}"])]
    return figures


# ring tuning and regulator, on the ring bench's chain

def settle_time(step_v, tau_s):
    """wait before a read: a band switch alone, or a rising vctrl step slewed and then settled"""
    if step_v < 0:
        raise ValueError("the tuning staircase only rises")
    if step_v == 0:
        return _wait(BAND_WAIT, tau_s)
    return _wait(STEP_WAIT, tau_s) + SLEW_S_PER_V * step_v


def _wait(wait, tau_s):
    fixed, taus = wait
    return fixed + taus * tau_s


def schedule(points, reads, tau_s, start=START_WAIT, stretch=1):
    """vctrl and band corners and the read span of each (vctrl, band) point, taken in the order given
    and read for the time in reads at the same index, with every wait stretch times as long"""
    vctrl_corners = [(0.0, points[0][0])]
    band_corners = [(0.0, points[0][1])]
    spans = []
    time = stretch * _wait(start, tau_s)
    for index, ((vctrl, band), read_s) in enumerate(zip(points, reads)):
        if index:
            last_vctrl, last_band = points[index - 1]
            if vctrl != last_vctrl:
                vctrl_corners += [(time, last_vctrl), (time + 1e-9, vctrl)]
            if band != last_band:
                band_corners.append((time, band))
            time += stretch * settle_time(vctrl - last_vctrl, tau_s)
        spans.append((time, time + read_s))
        time += read_s
    return vctrl_corners, band_corners, spans, time


def _pwl(corners):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in corners)


def _band_sources(band_corners, vdd):
    """the three band bits, each from a pwl source with 50 ps edges through a kit buffer"""
    from dorac import ring

    lines = []
    for bit in range(3):
        corners = [(0.0, ring.bits(band_corners[0][1], 3)[bit] * vdd)]
        for (time, band), (_, last) in zip(band_corners[1:], band_corners):
            old, new = ring.bits(last, 3)[bit] * vdd, ring.bits(band, 3)[bit] * vdd
            corners += [(time, old), (time + ring.EDGE_S, new)]
        lines += [f"vs_tune_band{bit} s_tune_band{bit} 0 pwl({_pwl(corners)})",
                  f"xs_tune_band{bit} s_tune_band{bit} 0 0 vdd vdd tune_band{bit} sky130_fd_sc_hd__buf_2"]
    return lines


def _period_mean(t, v, begin, end):
    grid = np.linspace(begin, end, 101)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (end - begin))


def read_span(t, out, vclk, vreg, begin, end):
    """(frequency in Hz, vreg movement in V) over a read span: whole periods of out between its first
    and last rising edges, and the mean of vreg over the span's last period less that over its first"""
    from dorac import ring

    keep = (t >= begin) & (t <= end)
    threshold = float(np.mean(vclk[keep])) / 2
    edges = crossings(t[keep], out[keep], threshold)
    frequency = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) > 1 else 0.0
    if frequency * (end - begin) < TUNING_LEAST_PERIODS:
        raise ring.ShortWindow(f"the {1e9 * (end - begin):.0f} ns read window from {1e9 * begin:.1f} ns holds "
                               f"fewer than {TUNING_LEAST_PERIODS} periods")
    period = 1 / frequency
    movement = _period_mean(t, vreg, end - period, end) - _period_mean(t, vreg, begin, begin + period)
    return frequency, movement


def read_times(points):
    lowest = min(vctrl for vctrl, _ in points)
    return [TUNING_READ_S if vctrl == lowest and band not in TUNING_FAST_BANDS else TUNING_FAST_READ_S
            for vctrl, band in points]


def settling_tau(sim, band, vctrl):
    """time constant in s of the regulator's loop-gain crossover with the ring in band as its load"""
    from dorac import noise

    return 1 / (2 * math.pi * noise.regulator(sim, band, vctrl)["crossover_hz"])


def staircase(sim, name, points, reads, tau_s, start=START_WAIT):
    """frequency in Hz and vreg movement in V at each (vctrl, band) point of one rising run, each read
    for the time in reads at the same index, with waits for a regulator time constant tau_s

    A run with a window holding fewer than TUNING_LEAST_PERIODS periods is repeated with every read
    stretched, and one with a level still moving with every wait stretched, up to the last of the ring
    bench's READ_STRETCHES and WAIT_STRETCHES, and fails after that."""
    from dorac import ring

    def attempt(read_stretch, wait_stretch):
        stretched = [read_stretch * read for read in reads]
        readings, unsettled = _staircase_run(sim, name, points, stretched, tau_s, start, wait_stretch)
        if unsettled:
            listed = ", ".join(f"band {band} at {vctrl:.3f} V {1e3 * movement:+.3f} mV"
                               for vctrl, band, movement in unsettled)
            raise ring.Unsettled(f"vreg moves {VREG_SETTLED_V * 1e3:.1f} mV or more across the read window ({listed})")
        return readings

    return ring.stretched(name, attempt)


def _staircase_run(sim, name, points, reads, tau_s, start, stretch):
    """(readings, unsettled points with their vreg movement) of one staircase run"""
    from dorac import ring

    vctrl_corners, band_corners, spans, stop = schedule(points, reads, tau_s, start, stretch)
    circuit = ring.chain(sim, 0, f"vctrl vctrl 0 pwl({_pwl(vctrl_corners)})")
    fixed = "xring vreg logic_low logic_low logic_low logic_start"
    if fixed not in circuit:
        raise SimulationError("the ring's band inputs were not found in the chain")
    circuit = circuit.replace(fixed, "xring vreg tune_band0 tune_band1 tune_band2 logic_start")
    lines = [circuit] + _band_sources(band_corners, sim.corner.vdd)
    lines.append(f".ic v(vreg)={ring.DIVIDER_GAIN * points[0][0] - VREG_START_SHORTFALL_V:.4f}")
    waves = _transient(sim, name, "\n".join(lines), stop, "v(ls_out) v(vreg) v(vclk)")

    readings = []
    for (vctrl, band), (begin, end) in zip(points, spans):
        try:
            readings.append(read_span(waves["time"], waves["v(ls_out)"], waves["v(vclk)"], waves["v(vreg)"],
                                      begin, end))
        except ring.ShortWindow as error:
            raise ring.ShortWindow(f"band {band} at vctrl {vctrl:.3f} V: {error}") from None
    unsettled = [(vctrl, band, movement) for (vctrl, band), (_, movement) in zip(points, readings)
                 if not abs(movement) < VREG_SETTLED_V]
    return readings, unsettled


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


def tuning(sim, tau_s, bands=range(model.BANDS), vctrls=TUNING_VCTRLS, prefix="model_tuning",
           start=START_WAIT):
    """grid frequency in Hz for every band and vctrl, read at the level shifter output, and the largest
    vreg movement in V across any read window"""
    bands = list(bands)
    vctrls = [float(v) for v in vctrls]

    # Every band is read at each level, so vreg slews across the range once. vctrl only rises, because the
    # regulator pulls vreg up fast and only the ring pulls it down.
    points = []
    for index, vctrl in enumerate(vctrls):
        points += [(vctrl, band) for band in (bands if index % 2 == 0 else bands[::-1])]
    readings = dict(zip(points, staircase(sim, prefix, points, read_times(points), tau_s, start)))
    table = np.array([[readings[(vctrl, band)][0] for vctrl in vctrls] for band in bands])
    movement = max(abs(reading[1]) for reading in readings.values())
    return table, movement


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


# dacout bleeds into C1 after the dac is switched off

RELEASE_S = 60e-9
DAC_OFF_DELAY_S = 20e-9
BLEED_SPAN_S = 3e-6
BLEED_STEP_S = 1e-9
BLEED_EDGES_S = (0.0, 2e-9, 5e-9, 10e-9, 20e-9, 40e-9, 80e-9, 160e-9, 320e-9, 640e-9, 1280e-9, 2560e-9, 2980e-9)


def release_run(sim, dac_code, name):
    """filter and dac alone, preset released at RELEASE_S and the dac switched off DAC_OFF_DELAY_S later,
    as the loop bench's decks switch them"""
    from dorac import pump

    vdd = sim.corner.vdd
    levels = {f"code{k}": bit for k, bit in enumerate(pump.bits(dac_code, 6))}
    levels["fast"] = 0
    edges = {"preset": (1, RELEASE_S), "dac_en": (1, RELEASE_S + DAC_OFF_DELAY_S)}
    lines = pump.supply_lines(vdd) + pump.logic_lines(vdd, levels, edges)
    lines += ["xlpf vctrl preset fast dacout vdd_lpf 0 lpf",
              "xdac code0 code1 code2 code3 code4 code5 dac_en dacout vdd_dac 0 dac",
              f"cw_vctrl vctrl 0 {VCTRL_WIRE_F}", f"cw_dacout dacout 0 {DACOUT_WIRE_F}"]
    stop = RELEASE_S + DAC_OFF_DELAY_S + BLEED_SPAN_S
    control = [f"tran {BLEED_STEP_S:.3e} {stop:.6e} 0 {BLEED_STEP_S:.3e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(vctrl) v(xlpf.nc1) v(dacout)"]
    sim.run(name, "\n".join(lines), "\n".join(control))
    return read_table(sim.path(f"{name}.txt"))


def bleed_table(t, charge, off_s, edges_s=BLEED_EDGES_S):
    """(times after the switch-off, mean current over each span between edges_s, placed at the span's
    geometric middle)"""
    edges = np.asarray(edges_s, dtype=float)
    if t[-1] < off_s + edges[-1]:
        raise SimulationError("the release run ends before the last bleed span")
    at = np.interp(off_s + edges, t, charge)
    currents = np.diff(at) / np.diff(edges)
    middles = np.sqrt(np.maximum(edges[:-1], edges[1] / 2) * edges[1:])
    return tuple(map(float, middles)), tuple(map(float, currents))


def bleed(sim, dac_code, filters):
    """current into the filter against time after the dac is switched off, from the filter's charge"""
    waves = release_run(sim, dac_code, "model_release")
    charge = filters["c1_f"] * waves["v(xlpf.nc1)"] + filters["c2_f"] * waves["v(vctrl)"]
    times, currents = bleed_table(waves["time"], charge, RELEASE_S + DAC_OFF_DELAY_S)
    return times, currents, float(np.max(waves["v(dacout)"]))


# long pulses: an acquisition starts with pulses of 1 to 2 ns, where the pump delivers 13 to 21 % less
# than its static current, so the charge table reaches out to LONG_OFFSETS_S
LONG_OFFSETS_S = (-2e-9, 2e-9)
LONG_CYCLES = 4
NEAR_OFFSET_S = 100e-12


def offset_run(sim, vctrl, offsets, icp_code, name):
    """the pump bench's lock deck with the fb edge of each reference cycle at its own offset"""
    from dorac import pump

    stop = pump.FIRST_REF_S + (len(offsets) + 0.5) * pump.T_REF_S
    lines = pump._loop_lines(sim, vctrl, 0.0, stop, icp_code=icp_code, fb_offsets_s=offsets)
    lines.append(f".tran {pump.LOCK_STEP_S:.3e} {stop:.6e} 0 {pump.LOCK_STEP_S:.3e}")
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(vctrl) v(xlpf.nc1) v(ref) v(fb) v(up) v(dn) v(vdd_cp)"]
    sim.run(name, "\n".join(lines), "\n".join(control))
    waves = read_table(sim.path(f"{name}.txt"))
    pump.check_rail(name, waves, sim.corner.vdd)
    return waves


def cycle_charges(t, charge, ref_edges, period):
    """(ref edges, net charge of each PFD cycle): the filter's charge half a period after each ref edge less
    that half a period before, for the ref edges whose cycle the run holds whole"""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ref_edges = ref_edges[(ref_edges - period / 2 >= t[0]) & (ref_edges + period / 2 <= t[-1])]
    return ref_edges, np.interp(ref_edges + period / 2, t, charge) - np.interp(ref_edges - period / 2, t, charge)


def long_pulse_charge(sim, vctrl, offset_s, icp_code, filters):
    """mean net charge of the cycles after the first with fb at offset_s in every cycle, idle share included"""
    from dorac import pump

    sign = "m" if offset_s < 0 else ""
    name = f"pump_long_{sign}{abs(offset_s) * 1e12:.0f}ps_code{icp_code}"
    waves = offset_run(sim, vctrl, [offset_s] * LONG_CYCLES, icp_code, name)
    t = waves["time"]
    charge = filters["c1_f"] * waves["v(xlpf.nc1)"] + filters["c2_f"] * waves["v(vctrl)"]
    _, charges = cycle_charges(t, charge, crossings(t, waves["v(ref)"], sim.corner.vdd / 2), pump.T_REF_S)
    if len(charges) < 2:
        raise SimulationError(f"{name}: {len(charges)} whole cycles")
    return float(np.mean(charges[1:]))


def with_long_pulses(sim, icp_code, vctrl, offsets, charge):
    """the pump bench's table near lock with the charge at LONG_OFFSETS_S added"""
    from dorac import pump

    # the lock runs near lock read the charge with the idle pump and filter, which the table has taken out
    filters = pump.filter_values(sim)
    near = [run[1] for run in pump._charge_runs(sim, vctrl, filters, icp_code)]
    idle = float(np.mean(near) - np.mean(charge))
    long = {offset: long_pulse_charge(sim, vctrl, offset, icp_code, filters) - idle for offset in LONG_OFFSETS_S}
    merged = sorted(list(zip(offsets, charge)) + list(long.items()))
    return tuple(float(o) for o, _ in merged), tuple(float(c) for _, c in merged)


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
    offsets, charge = with_long_pulses(sim, icp_code, vctrl, offsets, charge)
    up, down = currents[icp_code]
    return replace(p, charge_offsets_s=offsets, charge_c=charge, pump_leakage_a=leakage,
                   charge_up_a=float(up), charge_down_a=float(down))


def lock_pairs(sim, p, currents, tau_s, n_values=N_VALUES):
    """p with the grid frequency measured 25 mV either side of every N's locking vctrl on the table,
    rounded to the pair grid, in one rising run, and the largest vreg movement in V across any read
    window"""
    centres = {n: (chosen["band"], round(round(chosen["vctrl_v"] / PAIR_GRID_V) * PAIR_GRID_V, 4))
               for n, chosen in calibrated(p, currents, n_values)}
    points = sorted({(round(vctrl + side * model.PAIR_SPAN_V, 4), band)
                     for band, vctrl in centres.values() for side in (-1, 1)})
    readings = dict(zip(points, staircase(sim, "model_pairs", points, [PAIR_READ_S] * len(points), tau_s)))
    ordered = sorted(centres)
    low = [readings[(round(centres[n][1] - model.PAIR_SPAN_V, 4), centres[n][0])][0] for n in ordered]
    high = [readings[(round(centres[n][1] + model.PAIR_SPAN_V, 4), centres[n][0])][0] for n in ordered]
    falling = [n for n, f_low, f_high in zip(ordered, low, high) if not f_high > f_low]
    if falling:
        raise SimulationError(f"the pair's frequency does not rise with vctrl at N = {falling}")
    p = replace(p, pair_n=tuple(ordered), pair_band=tuple(centres[n][0] for n in ordered),
                pair_vctrl_v=tuple(centres[n][1] for n in ordered), pair_low_hz=tuple(low), pair_high_hz=tuple(high))
    return p, max(abs(reading[1]) for reading in readings.values())


def parameters(sim, wake_deck=True):
    from dorac import noise, pump, wake

    start = sim.cpu_seconds
    reset = pfd_reset_delay(sim)
    filters = filter_values(sim)
    fast_filters = filter_values(sim, fast=True)

    switch = fast_switch(sim, filters, fast_filters)
    currents = [pump.pump_current(sim, code) for code in range(model.PUMP_CODES)]
    levels = pump.dac_levels(sim, list(range(model.DAC_CODES)))
    blocks = sim.cpu_seconds
    tau = settling_tau(sim, 0, TUNING_VCTRLS[1])
    table, table_movement = tuning(sim, tau)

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
        fast_r_ohm=fast_filters["r_ohm"],
        fast_switch_levels_v=switch["levels"],
        fast_open_vctrl_c=switch["open_vctrl"],
        fast_open_c1_c=switch["open_c1"],
        fast_close_vctrl_c=switch["close_vctrl"],
        fast_close_c1_c=switch["close_c1"],
    )
    tuned = sim.cpu_seconds
    p, pair_movement = lock_pairs(sim, p, currents, tau)
    paired = sim.cpu_seconds

    # pump charge table, dac bleed, regulator and wake at N = 16
    _, chosen = choose(p, WAKE_N, currents)
    p = charge_table(sim, p, chosen["icp_code"], chosen["vctrl_v"], currents)
    bleed_times, bleed_currents, dacout_peak = bleed(sim, chosen["dac_code"], filters)
    p = replace(p, bleed_time_s=bleed_times, bleed_a=bleed_currents)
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
        "regulator": regulator_result, "wake": woke,
        "charge_table": (chosen["icp_code"], chosen["vctrl_v"]), "dacout_peak_v": dacout_peak,
        "vreg_movement": {"tuning": table_movement, "pairs": pair_movement}, "settling_tau": tau,
        "fast_filter": fast_filters, "fast_switch": switch,
        "cpu": {"blocks": blocks - start, "tuning": tuned - blocks, "pairs": paired - tuned,
                "pump_charge": charged - paired, "regulator": regulated - charged,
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


def choose(p, n, currents=None):
    p = replace(p, n=n)
    band, dac_code, icp_code = model.calibrate(p)
    if currents is not None:
        p = _at_code(p, currents, icp_code)
    vctrl = model.locking_vctrl(p, band, n * p.f_ref_hz)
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


def calibrated(p, currents, n_values=N_VALUES):
    """(n, chosen) for every n that calibrates"""
    for n in n_values:
        try:
            yield n, choose(p, n, currents)[1]
        except model.CalibrationError:
            continue


def presets(source, n):
    """band, DAC and pump codes for n times the reference, from a Simulator or from LoopParameters"""
    if isinstance(source, model.LoopParameters):
        return choose(source, n)[1]
    p, currents = parameters(source)
    return choose(p, n, currents)[1]


# stale DAC code: calibrated at one end of the rail and temperature ranges, woken at the other

STALE_PAIRS = ((1.71, 125.0), (1.89, -40.0))
STALE_VCTRLS = (0.80, 1.025, 1.25)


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
    """the band's tuning at each end pair, every row of the table that band, and the largest vreg
    movement in V across any read window"""
    tables = []
    movement = 0.0
    for index, (vdd, temp) in enumerate(STALE_PAIRS):
        crossing = Crossing(sim, vdd, temp)
        tau = settling_tau(crossing, band, STALE_VCTRLS[1])
        row, moved = tuning(crossing, tau, bands=[band], vctrls=STALE_VCTRLS, prefix=f"model_stale{index}")
        tables.append((vdd, np.repeat(row, model.BANDS, axis=0)))
        movement = max(movement, moved)
    return tables, movement


def stale_relock(p, chosen, tables, vdd, fast=None):
    """for each way round, (relock in s or None, DAC code, ring frequency error at the wake in %):
    the code is found at one pair and the ring woken with it at the other"""
    band, n = chosen["band"], p.n
    p = _table_only(p)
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
        relocked, _ = relock(woken, dict(chosen, dac_code=code), n, fast)
        results.append((relocked, code, error))
    return results


def wake_errors(n):
    """phase errors at the first PFD comparison after a wake, fb minus ref"""
    grid_period = 1 / (n * F_REF_HZ)
    swallowed = (2 * (n // 2) - n) * grid_period
    return tuple(swallowed + delay for delay in DIVIDER_DELAYS_S) + PRESET_ERRORS_S


def relock(p, chosen, n, fast=None):
    """worst relock time in s over the starting errors and the error that gave it, or None with
    the error that never relocked; fast is the FastLock of the release, or None with the mode off"""
    worst = None
    for error in wake_errors(n):
        time = None
        for cycles in (RELOCK_CYCLES, RELOCK_CYCLES_LONG):
            try:
                time = model.relock_time(p, chosen["band"], chosen["dac_code"], chosen["icp_a"], error,
                                         cycles=cycles, fast=fast)
                break
            except ValueError:
                continue
        if time is None:
            return None, error
        if worst is None or time > worst[0]:
            worst = (time, error)
    return worst


def code_tables(sim, p, currents, n_values=N_VALUES):
    """{pump code: p with that code's charge table} for every code that calibration picks over N and its fast-lock
    code, each measured at the mean locking vctrl of the N that pick it; p's own table stands for its own code"""
    own_code = _measured.get(str(sim.folder), {}).get("charge_table", (None, None))[0]
    levels = {}
    for _, chosen in calibrated(p, currents, n_values):
        levels.setdefault(chosen["icp_code"], []).append(chosen["vctrl_v"])
        levels.setdefault(model.fast_code(chosen["icp_code"]), []).append(chosen["vctrl_v"])
    tables = {}
    for code, vctrls in sorted(levels.items()):
        tables[code] = p if code == own_code else charge_table(sim, p, code, float(np.mean(vctrls)), currents)
    return tables


def loop_figures(p, n, currents, tables=None):
    """(judged rows, per-N detail, failure or None) for one N, on the charge table of its own pump code
    where tables holds one"""
    try:
        p, chosen = choose(p, n, currents)
    except model.CalibrationError as error:
        detail = [(f"band_n{n}", error.band), (f"dac_code_n{n}", error.dac_code), (f"calibration_failed_n{n}", 1)]
        return [], detail, f"N={n}: {error}"
    if tables and chosen["icp_code"] in tables:
        p = replace(tables[chosen["icp_code"]], n=n, pump_up_a=p.pump_up_a, pump_down_a=p.pump_down_a)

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
        (f"kvco_table_n{n}_mhz_per_v", model.kvco(_table_only(p), band, vctrl) / 1e6),
        (f"bandwidth_n{n}_mhz", bandwidth / 1e6),
        (f"phase_margin_n{n}_deg", margin),
    ]
    closed_hz, peaking = model.closed_loop_response(p, band, vctrl, chosen["icp_a"])
    detail += [(f"closed_loop_bw_n{n}_mhz", closed_hz / 1e6), (f"peaking_n{n}_db", peaking)]

    # the relock rows take the fast lock, which the control register enables from reset
    fast = fast_lock(p, n, chosen["icp_code"], currents, tables)
    fast_code = model.fast_code(chosen["icp_code"])
    fast_bandwidth, fast_margin = model.crossover(fast.p, band, vctrl, fast.icp_a)
    detail += [(f"fast_icp_code_n{n}", fast_code), (f"fast_bandwidth_n{n}_mhz", fast_bandwidth / 1e6),
               (f"fast_phase_margin_n{n}_deg", fast_margin)]
    detail += [(f"fast_switch_kick_{edge}_n{n}_ps", 1e12 * model.switch_kick(p, band, level, edge == "open"))
               for edge, level in (("open", vctrl), ("close", chosen["dac_v"]))]
    normal_s, _ = relock(p, chosen, n)
    bound_us = RELOCK_CYCLES_LONG / p.f_ref_hz * 1e6
    detail.append((f"relock_normal_n{n}_us", bound_us if normal_s is None else normal_s * 1e6))

    relock_s, start_error = relock(p, chosen, n, fast)
    # a loop that never relocks prints the simulated span as a lower bound, so the row fails and the bench
    # still judges the others
    if relock_s is None:
        judged.append(("relock_us", bound_us))
        detail += [(f"relock_failed_n{n}", 1), (f"relock_start_error_n{n}_ns", start_error * 1e9)]
        return judged, detail, None
    judged.append(("relock_us", relock_s * 1e6))
    detail += [(f"relock_n{n}_us", relock_s * 1e6), (f"relock_start_error_n{n}_ns", start_error * 1e9)]
    before, after = switch_back(p, chosen, fast, start_error)
    detail += [(f"fast_release_error_before_n{n}_ps", before * 1e12),
               (f"fast_release_error_after_n{n}_ps", after * 1e12)]
    return judged, detail, None


def fast_lock(p, n, icp_code, currents, tables=None):
    """the FastLock of a release at icp_code, on its fast code's own charge table where tables holds one"""
    code = model.fast_code(icp_code)
    source = tables[code] if tables and code in tables else p
    return model.fast_lock(p, _at_code(replace(source, n=n), currents, code), icp_code)


def switch_back(p, chosen, fast, error):
    """largest error in s over the last two reference cycles of the fast lock, and over the cycles from its end,
    in the relock from error"""
    _, ref, fb = model.relock_run(p, chosen["band"], chosen["dac_code"], chosen["icp_a"], error,
                                  cycles=RELOCK_CYCLES_LONG, fast=fast)
    errors = model.nearest_errors(ref, fb)
    edge = fast.until_edge
    return float(np.max(errors[edge - 2:edge])), float(np.max(errors[edge:]))


def _table_only(p):
    return replace(p, pair_n=(), pair_band=(), pair_vctrl_v=(), pair_low_hz=(), pair_high_hz=())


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
        ("fast_r_kohm", p.fast_r_ohm / 1e3),
        ("c1_pf", p.c1_f * 1e12),
        ("c2_pf", p.c2_f * 1e12),
        ("pfd_reset_ps", p.pfd_reset_s * 1e12),
        ("latency_ns", p.latency_s * 1e9),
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
    near = np.abs(offsets) <= NEAR_OFFSET_S
    slope = np.polyfit(offsets[near], charges[near], 1)[0]
    at_zero = float(np.interp(0.0, offsets, charges))
    figures = [("pump_charge_at_zero_fc", 1e15 * at_zero), ("pump_charge_slope_ua", 1e6 * slope)]
    if slope > 0:
        figures.append(("pump_static_offset_ps", -1e12 * at_zero / slope))

    # long pulses against ideal pulses of the static currents
    for offset, charge in zip(offsets, p.charge_c):
        if abs(offset) > NEAR_OFFSET_S:
            ideal = model._ideal(p, p.charge_up_a, p.charge_down_a, offset)
            side = "up" if offset > 0 else "dn"
            figures.append((f"pump_long_{side}_{abs(offset) * 1e9:.0f}ns_ratio", charge / ideal))
    return figures


def bleed_figures(p, measured):
    """the dac's switch-off as the filter sees it"""
    if not len(p.bleed_time_s):
        return []
    times, currents = np.asarray(p.bleed_time_s), np.asarray(p.bleed_a)
    spans = np.diff(np.asarray(BLEED_EDGES_S))
    return [("dacout_peak_v", measured["dacout_peak_v"]),
            ("bleed_100ns_na", 1e9 * float(np.interp(100e-9, times, currents))),
            ("bleed_1us_na", 1e9 * float(np.interp(1e-6, times, currents))),
            ("bleed_charge_fc", 1e15 * float(np.sum(currents * spans)))]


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
    ] + grid_figures(woke)


def grid_figures(woke):
    """the grid at a resonant-mode ring start, with the sector buffer after the start delay and strong low,
    before that buffer starts, and with the buffer and strong leg at once"""
    delayed = woke["grid_delayed"]
    figures = [("wake_sbuf_start_ns", 1e9 * delayed["sbuf_start_s"])]
    for prefix, excursion in (("wake", delayed), ("wake_coils_only", delayed["before_sbuf"]),
                              ("wake_at_once", woke["grid_at_once"])):
        figures += [(f"{prefix}_coil{coil}_peak_ma", 1e3 * peak) for coil, peak in excursion["coil_peak_a"].items()]
        figures += [(f"{prefix}_mid_min_v", excursion["mid_min_v"]), (f"{prefix}_mid_max_v", excursion["mid_max_v"])]
    return figures


def measure(sim):
    from dorac import noise

    p, currents = parameters(sim)
    # The logic bench's plant scales the table to test an unreachable target, which a pair would spoil.
    parameters_file.write(_table_only(p), sim.path("loop_parameters.json"), corner=sim.corner.name)
    measured = _measured[str(sim.folder)]
    figures = block_figures(p, currents) + wake_figures(measured) + bleed_figures(p, measured)
    code, vctrl = measured["charge_table"]
    figures += [("pump_charge_icp_code", code), ("pump_charge_vctrl_v", vctrl)]
    figures += [(f"{stage}_vreg_movement_mv", 1e3 * moved) for stage, moved in measured["vreg_movement"].items()]
    figures.append(("tuning_settling_tau_ns", 1e9 * measured["settling_tau"]))
    figures += switch_figures(measured["fast_switch"])
    # a small code's standing charge is a larger share of its pulses, so each N relocks on its own code's table
    before = sim.cpu_seconds
    tables = code_tables_by_code = code_tables(sim, p, currents)
    for code, table in tables.items():
        figures += [(f"pump_code{code}_{name[5:]}", value) for name, value in characteristic_figures(table)]
    code_cpu = sim.cpu_seconds - before

    failed = []
    for n in N_VALUES:
        judged, detail, failure = loop_figures(p, n, currents, tables)
        figures += judged + detail
        if failure:
            failed.append(failure)
    kicks = [abs(value) for name, value in figures if name.startswith("fast_switch_kick_")]
    if kicks:
        figures.append(("fast_switch_kick_ps", max(kicks)))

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
        tables, stale_movement = stale_tables(sim, chosen["band"])
        figures.append(("stale_vreg_movement_mv", 1e3 * stale_movement))
        results = stale_relock(p16, chosen, tables, sim.corner.vdd,
                               fast_lock(p16, WAKE_N, chosen["icp_code"], currents, code_tables_by_code))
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
    cpu = dict(measured["cpu"], code_tables=code_cpu, noise=noise_cpu, stale=sim.cpu_seconds - before)
    figures += [(f"cpu_{stage}_s", value) for stage, value in cpu.items()]
    figures.append(("cpu_s", sim.cpu_seconds))

    # a missing figure would leave its row unjudged for that N, so the bench fails after printing the rest
    if failed:
        print_figures("model", figures)
        raise SimulationError("; ".join(failed))
    return figures
