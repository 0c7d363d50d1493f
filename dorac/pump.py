import math
import re

import numpy as np

from dorac.decks import DAC_LADDER, EDGE_S, WIRE_F, bias_lines, bits, clock_lines, logic_lines, pump_line, ring_run, supply_lines
from dorac.measure import mean_power, spur_dbc
from dorac.spice import SimulationError, read_operating_point, read_table

F_REF_HZ = 50e6
T_REF_S = 1 / F_REF_HZ
ARM_S = 1e-9
FIRST_REF_S = 5e-9

ICP_CODE = 4
N_VALUES = tuple(range(8, 17))
VCTRL_WINDOW = (0.80, 1.30)
RIPPLE_VCTRLS = (0.80, 1.05, 1.30)
MISMATCH_VCTRLS = tuple(np.round(np.arange(0.80, 1.301, 0.05), 3))
MISMATCH_VDD = 1.71
CURRENT_VCTRL = 1.05

CHARGE_OFFSETS_PS = (-50, -10, 0, 10, 50)

# the PFD's inputs as the core drives them: fb from divm's flip-flop and clkbuf_4 on the divider rail,
# loaded by the dividers and the fb tap at N = 16, and the core's estimated wire loads
DIVIDER_N = 16
DIVIDER_PERIODS = 2
DIVIDER_STEPS = 50
FB_HIGH_S = 2 / (DIVIDER_N * F_REF_HZ)
CORE_WIRES_F = {"fb": 20e-15, "up": 15e-15, "upb": 15e-15, "dn": 15e-15, "dnb": 15e-15, "vctrl": 40e-15}
SKEW_STEP_S = 5e-12
SKEW_TOLERANCE_S = 1e-12

LOCK_CYCLES = 4
RIPPLE_CYCLES = 2
LOCK_STEP_S = 400e-12
INTERPOLATION_S = 5e-12
OFFSET_TOLERANCE_S = 1e-12
OVERSHOOT = 1.2
SEARCHES = 7
DROOP_S = 1e-6
DROOP_STEP_S = 2e-9

# ring runs, timed for a band switch at a fixed vctrl to settle within 5 ns and a 50 mV vctrl step within 30 ns
BANDS = 8
SURVEY_VCTRLS = (1.025, 1.075)
GAIN_STEP_V = 0.05
START_SETTLE_S = 40e-9
VCTRL_SETTLE_S = 30e-9
BAND_SETTLE_S = 5e-9
READ_S = 7e-9
# first guesses for the slow bands, which at tt hold little more than two periods in READ_S
SLOW_BANDS = range(4, BANDS)
SLOW_READ_S = 14e-9
SURVEY_FASTEST = 1.25
STAIRCASE_ROUNDS = 3

# rshunt gives the floating string of the disabled dac a DC path (1 pA at 1 V), without which the
# operating point at ff fails and vctrl leaves its initial condition
TRAN_OPTIONS = ".option method=trap trtol=1 rshunt=1e12"
START_TOLERANCE_V = 0.02
# a node of an operating point further than this outside the rails marks a false solution
SEED_MARGIN_V = 0.2
# the pump's rail filter is passive: its output this far above the rail marks a false solution
RAIL_OVERSHOOT_V = 0.05

# kit model constants behind the filter values (res_high_po and cap_mim_m3_1)
HEAD_OHM_SQ = 345.8312
BODY_OHM_SQ = {"typ": 325.0, "high": 370.0, "low": 277.0}
HEAD_FACTOR = {"typ": 1.0, "high": 1.125, "low": 0.875}
BODY_TC1, BODY_TC2, BODY_TNOM = 0.514e-3, 0.122e-5, 30.0
POLY_CD_M = {"ss": 5.5e-9, "ff": -5.5e-9}
MIM_F_UM2 = {"typ": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_DW_UM = {"typ": 0.15, "high": 0.245, "low": 0.055}

_cache = {}


def rail_drop(sim):
    """DC drop in V across the pump's rail filter, pump steered up at vctrl 1.05 V"""
    vdd = sim.corner.vdd
    control = _steer("up", vdd) + ["op", "let vcp_drop = v(rail) - v(vdd_cp)", "print vcp_drop"]
    result = sim.run("pump_rail_drop", "\n".join(_static_pump(vdd, ICP_CODE, CURRENT_VCTRL)), "\n".join(control))
    return result["vcp_drop"]


# pump currents at a forced vctrl

def _static_pump(vdd, code, vctrl):
    levels = {"en_bias": 1, "en_cp": 1, "up": 1, "upb": 0, "dn": 0, "dnb": 1}
    levels.update({f"icp{k}": bit for k, bit in enumerate(bits(code, 4))})
    lines = supply_lines(vdd) + logic_lines(vdd, levels) + bias_lines()
    lines.append(pump_line())
    lines.append(f"vforce vctrl 0 {vctrl}")

    # Each operating point here needs gmin stepping, and at ff one of its trial solutions overflowed the
    # kit resistor model in the pump's reference divider (1.71 V, pump steered to vrep, replica of 2 um
    # length). The same shunt as the lock runs' keeps the stepping in range and moves no current by 1 pA.
    lines.append(".option rshunt=1e12")
    return lines


def _steer(direction, vdd):
    """control lines that steer the pump up (to vctrl) or down, the other current to the replica"""
    up = 1 if direction == "up" else 0
    return [f"alter vs_up dc = {up * vdd:.4f}", f"alter vs_upb dc = {(1 - up) * vdd:.4f}",
            f"alter vs_dn dc = {(1 - up) * vdd:.4f}", f"alter vs_dnb dc = {up * vdd:.4f}"]


def code_currents(sim, codes):
    """(i_up, i_down) in A for each of codes at vctrl 1.05 V and the corner supply"""
    table = _cache.setdefault(("currents", str(sim.folder)), {})
    missing = [code for code in codes if code not in table]
    if missing:
        vdd = sim.corner.vdd
        control = []
        for code in missing:
            for k, bit in enumerate(bits(code, 4)):
                control.append(f"alter vs_icp{k} dc = {bit * vdd:.4f}")
            for direction in ("up", "down"):
                control += _steer(direction, vdd)
                control += ["op", f"let i_{direction}_{code} = {'' if direction == 'up' else '-'}i(vforce)",
                            f"print i_{direction}_{code}"]
        name = "pump_currents" if len(missing) > 1 else f"pump_current_{missing[0]}"
        result = sim.run(name, "\n".join(_static_pump(vdd, 0, CURRENT_VCTRL)), "\n".join(control))
        for code in missing:
            up, down = result[f"i_up_{code}"], result[f"i_down_{code}"]
            if not (0 < up < 1e-3 and 0 < down < 1e-3):
                raise SimulationError(f"pump code {code}: up {up:.3e} A, down {down:.3e} A")
            table[code] = (up, down)
    return [table[code] for code in codes]


def pump_currents(sim):
    """(i_up, i_down) in A for every code at vctrl 1.05 V and the corner supply"""
    return code_currents(sim, range(16))


def pump_current(sim, code):
    """(i_up, i_down) in A at vctrl 1.05 V for one pump code"""
    if code not in range(16):
        raise ValueError(f"pump code {code} is outside 0..15")
    return pump_currents(sim)[code]


def mismatch(sim, code=ICP_CODE):
    """largest |up - down| over their mean in % across the vctrl window, supply at 1.71 V"""
    vdd = MISMATCH_VDD
    lines = _static_pump(vdd, code, CURRENT_VCTRL)
    control = []
    for index, vctrl in enumerate(MISMATCH_VCTRLS):
        control.append(f"alter vforce dc = {vctrl}")
        for direction in ("up", "down"):
            control += _steer(direction, vdd)
            sign = "" if direction == "up" else "-"
            control += ["op", f"let m_{direction}_{index} = {sign}i(vforce)", f"print m_{direction}_{index}"]
    result = sim.run("pump_mismatch", "\n".join(lines), "\n".join(control))
    worst = 0.0
    for index in range(len(MISMATCH_VCTRLS)):
        up, down = result[f"m_up_{index}"], result[f"m_down_{index}"]
        if up <= 0 or down <= 0:
            raise SimulationError(f"pump mismatch at {MISMATCH_VCTRLS[index]} V: up {up:.3e}, down {down:.3e}")
        worst = max(worst, abs(up - down) / ((up + down) / 2))
    return 100 * worst


# dac and filter

def dac_levels(sim, codes):
    """dacout in V for each dac code, enabled and unloaded, at the corner supply"""
    key = ("dac", str(sim.folder))
    if key not in _cache:
        vdd = sim.corner.vdd
        levels = {f"code{k}": 0 for k in range(6)}
        levels["dac_en"] = 1
        lines = supply_lines(vdd) + logic_lines(vdd, levels)
        lines.append("xdac code0 code1 code2 code3 code4 code5 dac_en dacout vdd_dac 0 dac")
        lines.append(f"cwire dacout 0 {WIRE_F}")
        control = []
        for code in range(64):
            for k, bit in enumerate(bits(code, 6)):
                control.append(f"alter vs_code{k} dc = {bit * vdd:.4f}")
            control += ["op", f"let dac_{code} = v(dacout)", f"print dac_{code}"]
        result = sim.run("dac_levels", "\n".join(lines), "\n".join(control))
        _cache[key] = [result[f"dac_{code}"] for code in range(64)]
    table = _cache[key]
    for code in codes:
        if code not in range(64):
            raise ValueError(f"dac code {code} is outside 0..63")
    return [table[code] for code in codes]


def _lpf_devices(netlist):
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+lpf\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no lpf subcircuit in {netlist}")
    body = match.group(0).replace("\n+", " ")
    resistors, capacitors = [], []
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = {key.lower(): value for key, value in re.findall(r"(\w+)=([-+.\deE]+)", line)}
        # the fast-lock resistor hangs from vctrl on a node of its own
        if ("res_high_po" in line.lower() or "res_xhigh_po" in line.lower()) and set(words[1:3]) == {"vctrl", "nc1"}:
            resistors.append((words[1:3], params))
        elif "cap_mim_m3_1" in line.lower():
            capacitors.append((words[1:3], params))
    if len(resistors) != 1 or len(capacitors) != 2:
        raise SimulationError(f"lpf holds {len(resistors)} resistors and {len(capacitors)} capacitors")
    return resistors[0], capacitors


def filter_values(sim=None):
    """R, C1 and C2 of the lpf from its netlisted sizes and the kit models, at the corner of sim
    (process, res, cap, temperature) or nominal (tt, 27 C) without one"""
    from pathlib import Path

    if sim is None:
        netlist = Path(__file__).resolve().parent.parent / "build/xschem/lpf.spice"
        process, res, cap, temp = "tt", "typ", "typ", 27.0
    else:
        netlist = sim.netlist
        corner = sim.corner
        process, res, cap, temp = corner.process, corner.res, corner.cap, corner.temp
    (_, rparams), capacitors = _lpf_devices(netlist)

    w, l = float(rparams["w"]), float(rparams["l"])
    cd = POLY_CD_M.get(process, 0.0)
    weff = w - 0.001 + cd * 2e6 - 0.0672 * max(0.69 - w, 0.0) + 2 * cd
    head = HEAD_OHM_SQ * HEAD_FACTOR[res] / (weff + 0.1558)
    dt = temp - BODY_TNOM
    body = BODY_OHM_SQ[res] * (l + 0.247) / weff * (1 + BODY_TC1 * dt + BODY_TC2 * dt * dt)
    r_ohm = (head + body) / float(rparams.get("mult", 1))

    values = {"r_ohm": r_ohm}
    for nodes, params in capacitors:
        dw = MIM_DW_UM[cap]
        c = MIM_F_UM2[cap] * (float(params["w"]) + dw) * (float(params["l"]) + dw) * float(params.get("mf", 1))
        values["c2_f" if "vctrl" in nodes else "c1_f"] = c
    if set(values) != {"r_ohm", "c1_f", "c2_f"}:
        raise SimulationError("lpf capacitors are not one on vctrl and one on the resistor")
    return values


# locked pump ripple

def divider_rail_load(sim):
    """mean current in A that the dividers and the fb tap's clock driver draw from the divider rail at
    N = DIVIDER_N, the last fb period of the dividers bench's deck"""
    from dorac import dividers

    key = ("divider_load", str(sim.folder))
    if key not in _cache:
        clock_hz = DIVIDER_N * F_REF_HZ
        stop = dividers.RELEASE_S + DIVIDER_PERIODS * DIVIDER_N / clock_hz
        start = stop - DIVIDER_N / clock_hz
        circuit = dividers.divider_deck(sim, {DIVIDER_N: clock_hz}, stop, 1 / clock_hz / DIVIDER_STEPS)
        circuit += "\n.save i(vrail)"
        control = f"run\nmeas tran i_rail avg i(vrail) from={start:.6e} to={stop:.6e}"
        current = -sim.run("pump_divider_load", circuit, control)["i_rail"]
        if not 0 < current < 1e-2:
            raise SimulationError(f"the divider rail draws {current:.3e} A at {clock_hz / 1e6:.0f} MHz")
        _cache[key] = current
    return _cache[key]


def fb_lines(rises, stop, vdd):
    """divm's fb stage on the PFD's rail: a dfrtp_2 clocked through a kit inverter, followed by
    clkbuf_4, so fb rises at each of rises plus the stage's delay and falls one divm clock period later

    The flip-flop is held clear until arm rises, as divm is until its reset is released. Left to the
    operating point, it started set at fs and -40 C, which dropped the first fb edge."""
    clock = [(0.0, vdd)]
    data = [(0.0, 0.0)]
    for rise in rises:
        for edge in (rise, rise + FB_HIGH_S):
            clock += [(edge, vdd), (edge + EDGE_S, 0.0), (edge + FB_HIGH_S / 2, 0.0),
                      (edge + FB_HIGH_S / 2 + EDGE_S, vdd)]
        data += [(rise - FB_HIGH_S / 2, 0.0), (rise - FB_HIGH_S / 2 + EDGE_S, vdd),
                 (rise + FB_HIGH_S / 2, vdd), (rise + FB_HIGH_S / 2 + EDGE_S, 0.0)]
    clock.append((max(stop, clock[-1][0] + EDGE_S), vdd))
    data.append((max(stop, data[-1][0] + EDGE_S), 0.0))
    return [f"vs_fbclk s_fbclk 0 pwl({' '.join(f'{t:.6e} {v:.4f}' for t, v in clock)})",
            f"vs_fbd fb_d 0 pwl({' '.join(f'{t:.6e} {v:.4f}' for t, v in data)})",
            "xs_fbclk s_fbclk 0 0 vdd_pfd vdd_pfd fb_clk sky130_fd_sc_hd__inv_2",
            "xs_fbq fb_clk fb_d arm 0 0 vdd_pfd vdd_pfd fb_q sky130_fd_sc_hd__dfrtp_2",
            "xs_fb fb_q 0 0 vdd_pfd vdd_pfd fb sky130_fd_sc_hd__clkbuf_4"]


def _loop_lines(sim, vctrl, offset_s, stop_s, ref_stop_s=None, fb_stop_s=None, icp_code=ICP_CODE, fb_offsets_s=None,
                seeded=True):
    """the PFD, pump and filter in lock, fb offset_s after ref at their half-rail crossings, or in each
    reference cycle by its own offset of fb_offsets_s; seeded, every other node's first Newton guess is
    the deck's own operating point"""
    vdd = sim.corner.vdd
    # constant inputs share one buffer for each level, which keeps the lock runs short
    lines = supply_lines(vdd) + logic_lines(vdd, {"high": 1, "low": 0}, {"arm": (0, ARM_S)})
    lines += bias_lines("high")
    lines.append(f"iload_div vdd_pfd 0 {divider_rail_load(sim):.6e}")

    ref_stop = ref_stop_s if ref_stop_s is not None else stop_s
    ref_rises = np.arange(FIRST_REF_S, ref_stop - T_REF_S / 2, T_REF_S)
    fb_stop = fb_stop_s if fb_stop_s is not None else stop_s
    if fb_offsets_s is None:
        fb_rises = np.arange(FIRST_REF_S, fb_stop - T_REF_S / 2, T_REF_S) + offset_s
    else:
        fb_rises = FIRST_REF_S + T_REF_S * np.arange(len(fb_offsets_s)) + np.asarray(fb_offsets_s, dtype=float)
    fb_rises = fb_rises - input_skew(sim)
    lines += clock_lines("ref", ref_rises, stop_s, vdd)
    lines += fb_lines(fb_rises, stop_s, vdd)

    lines.append("xpfd ref fb arm up upb dn dnb near ref_lost vdd_pfd 0 pfd")
    levels = {0: "low", 1: "high"}
    lines.append(pump_line([levels[bit] for bit in bits(icp_code, 4)], "high"))
    lines.append("xlpf vctrl low low dacout vdd_lpf 0 lpf")

    lines.append("xdac low low low low low low low dacout vdd_dac 0 dac")

    # wire loads, the regulator input's wire on vctrl among them
    for node, farad in CORE_WIRES_F.items():
        lines.append(f"cwire_{node} {node} 0 {farad:.3e}")
    lines.append(f"cwire_dacout dacout 0 {WIRE_F}")

    if seeded:
        seeds = _operating_seeds(sim, icp_code)
        lines += [f".nodeset v({node})={volts:.6g}" for node, volts in seeds.items()]
    lines.append(f".ic v(vctrl)={vctrl:.4f} v(xlpf.nc1)={vctrl:.4f}")
    lines.append(TRAN_OPTIONS)
    return lines


def _operating_seeds(sim, icp_code):
    """{node: V} of the lock deck's operating point with vctrl free, at the corner's temperature, for every
    node but the filter's and the dac ladder's, which hold their own initial values

    Solved straight from the initial conditions, the lock run's first point fell on a false solution in
    four of ten mismatch samples at tt: the pump's bias ladder of res_xhigh_po at +-1.2e9 V and vdd_cp at
    1.91 V, above its rail, for the whole run. Newton iteration started from this solution finds the
    physical one."""
    key = ("seeds", str(sim.folder), icp_code)
    if key not in _cache:
        name = f"pump_seeds_{icp_code}"
        stop = FIRST_REF_S + LOCK_CYCLES * T_REF_S
        lines = [line for line in _loop_lines(sim, 1.0, 0.0, stop, icp_code=icp_code, seeded=False)
                 if not line.startswith(".ic ")]
        held = {"vctrl", "xlpf.nc1", *DAC_LADDER}

        # At ss code 13 also fell on the false solution, so a failed solve is repeated once from the seeds of
        # the nearest code already solved, which differs only in the switched current units.
        solved = sorted((abs(cached[2] - icp_code), cached[2]) for cached in _cache
                        if cached[0] == "seeds" and cached[1] == str(sim.folder))
        starts = [{}] + [_cache[("seeds", str(sim.folder), other)] for _, other in solved[:1]]
        for attempt, start in enumerate(starts):
            path = sim.path(f"{name}.raw")
            if path.exists():
                path.unlink()
            nodeset = [f".nodeset v({node})={volts:.6g}" for node, volts in start.items()]
            sim.run(name if not attempt else f"{name}_reseeded", "\n".join(lines + nodeset),
                    f"op\nset filetype=ascii\nwrite {name}.raw all")
            nodes = read_operating_point(path)
            vdd = sim.corner.vdd
            outside = {node: volts for node, volts in nodes.items()
                       if not -SEED_MARGIN_V <= volts <= vdd + SEED_MARGIN_V}
            if not outside:
                break
        if outside:
            raise SimulationError(f"{name}: nodes outside the rails: {dict(list(outside.items())[:5])}")
        _cache[key] = {node: volts for node, volts in nodes.items() if node not in held}
    return _cache[key]


def input_offsets(t, ref, fb, threshold):
    """fb minus ref at their rising crossings of threshold, pairing each ref edge with the nearest fb edge"""
    from dorac.measure import crossings

    ref_edges = crossings(t, ref, threshold)
    fb_edges = crossings(t, fb, threshold)
    if not len(ref_edges) or not len(fb_edges):
        raise SimulationError("no ref or fb edge to compare")
    nearest = fb_edges[np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    return nearest - ref_edges


def input_skew(sim):
    """delay in s from the fb source to fb, less that from the ref source to ref, at half the supply,
    over the reference cycles that the lock runs read"""
    key = ("skew", str(sim.folder))
    if key not in _cache:
        vdd = sim.corner.vdd
        stop = FIRST_REF_S + LOCK_CYCLES * T_REF_S
        rises = np.arange(FIRST_REF_S, stop - T_REF_S / 2, T_REF_S)

        # the PFD and its loads alone, because the pump and filter do not reach its inputs
        lines = supply_lines(vdd) + logic_lines(vdd, {}, {"arm": (0, ARM_S)})
        lines.append(f"iload_div vdd_pfd 0 {divider_rail_load(sim):.6e}")
        lines += clock_lines("ref", rises, stop, vdd) + fb_lines(rises, stop, vdd)
        lines.append("xpfd ref fb arm up upb dn dnb near ref_lost vdd_pfd 0 pfd")
        lines += [f"cwire_{node} {node} 0 {farad:.3e}" for node, farad in CORE_WIRES_F.items() if node != "vctrl"]
        lines.append(f".tran {SKEW_STEP_S:.3e} {stop:.6e} 0 {SKEW_STEP_S:.3e}")
        control = ["run", "set wr_singlescale", "set wr_vecnames", "wrdata pump_skew.txt v(ref) v(fb)"]
        sim.run("pump_skew", "\n".join(lines), "\n".join(control))
        waves = read_table(sim.path("pump_skew.txt"))
        skews = input_offsets(waves["time"], waves["v(ref)"], waves["v(fb)"], vdd / 2)[1:]
        if len(skews) != LOCK_CYCLES - 1 or np.ptp(skews) > SKEW_TOLERANCE_S:
            raise SimulationError(f"the fb and ref drivers' skew is not steady: {np.round(skews * 1e12, 2)} ps")
        _cache[key] = float(np.mean(skews))
    return _cache[key]


def check_rail(name, waves, vdd):
    """a lock run's vdd_cp above the rail, through a passive filter, marks a false solution"""
    if np.max(waves["v(vdd_cp)"]) > vdd + RAIL_OVERSHOOT_V:
        raise SimulationError(f"{name}: vdd_cp rises to {np.max(waves['v(vdd_cp)']):.3f} V, above its rail")


def _charge_drift(waves, filters, stop_s):
    """net pump charge per reference cycle in C, from the filter charge between quiet instants"""
    t = waves["time"]
    charge = filters["c1_f"] * waves["v(xlpf.nc1)"] + filters["c2_f"] * waves["v(vctrl)"]
    quiet = np.arange(FIRST_REF_S, stop_s, T_REF_S) + T_REF_S / 4
    quiet = quiet[(quiet > FIRST_REF_S + T_REF_S) & (quiet < t[-1])]
    if len(quiet) < 3:
        raise SimulationError("too few settled cycles to read the pump charge")
    samples = np.interp(quiet, t, charge)
    return float(np.polyfit(np.arange(len(samples)), samples, 1)[0])


def _run_locked(sim, vctrl, offset_s, name, filters, icp_code=ICP_CODE):
    stop = FIRST_REF_S + LOCK_CYCLES * T_REF_S
    lines = _loop_lines(sim, vctrl, offset_s, stop, icp_code=icp_code)
    lines.append(f".tran {LOCK_STEP_S:.3e} {stop:.6e} 0 {LOCK_STEP_S:.3e}")
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(vctrl) v(xlpf.nc1) v(ref) v(fb) v(up) v(dn) i(vi_cp) v(vdd_cp)"]
    sim.run(name, "\n".join(lines), "\n".join(control))
    waves = read_table(sim.path(f"{name}.txt"))
    check_rail(name, waves, sim.corner.vdd)
    start = float(np.interp(FIRST_REF_S, waves["time"], waves["v(vctrl)"]))
    if abs(start - vctrl) > START_TOLERANCE_V:
        raise SimulationError(f"{name}: vctrl starts at {start:.3f} V, not at its initial {vctrl:.3f} V")
    offsets = input_offsets(waves["time"], waves["v(ref)"], waves["v(fb)"], sim.corner.vdd / 2)
    if len(offsets) != LOCK_CYCLES or np.max(np.abs(offsets - offset_s)) > T_REF_S / 4:
        raise SimulationError(f"{name}: fb does not follow each ref edge (offsets {np.round(offsets * 1e12, 1)} ps)")
    return waves, _charge_drift(waves, filters, stop)


def _ripple_window(waves):
    t = waves["time"]
    keep = t >= t[-1] - RIPPLE_CYCLES * T_REF_S - LOCK_STEP_S
    return t[keep], waves["v(vctrl)"][keep]


def _bracket(runs):
    """the runs either side of zero charge nearest to it, as (low, high); either may be None"""
    below = [run for run in runs if run[1] < 0]
    above = [run for run in runs if run[1] >= 0]
    low = max(below, key=lambda run: run[1]) if below else None
    high = min(above, key=lambda run: run[1]) if above else None
    return low, high


def locked_ripple(sim, vctrl, filters, name, icp, offset=0.0, runs=()):
    """vctrl ripple in lock, as (t, v, fb offset, pump power in W). The fb offset that leaves no net
    pump charge per cycle is bracketed by false position, and the ripples of the bracketing runs are
    interpolated to it. Runs already made at this vctrl, as (offset, charge, waves), seed the bracket."""
    # a later fb edge lengthens the up pulse and shortens the down pulse, hence twice the pump current
    tolerance = 2 * icp * OFFSET_TOLERANCE_S
    low, high = _bracket(runs)
    last = None
    if low is not None and high is not None:
        offset = low[0] - low[1] * (high[0] - low[0]) / (high[1] - low[1])
    weights = {"low": 1.0, "high": 1.0}
    previous = None
    for search in range(SEARCHES):
        waves, charge = _run_locked(sim, vctrl, offset, f"{name}_{search}", filters)
        run = (offset, charge, waves)
        slope = 2 * icp
        if last is not None and last[0] != offset and (charge - last[1]) / (offset - last[0]) > 0:
            slope = (charge - last[1]) / (offset - last[0])
        last = run
        if abs(charge) < tolerance:
            low = high = run
            break
        side = "low" if charge < 0 else "high"
        if side == "low":
            low = run
        else:
            high = run

        # Illinois rule: the end kept twice in a row counts half, because near a PFD dead zone the
        # charge is flat on one side and plain false position would creep along it. Until both sides
        # are found, steps follow the secant of the last two runs.
        weights[side] = 1.0
        if side == previous:
            weights["high" if side == "low" else "low"] /= 2
        previous = side

        if low is not None and high is not None:
            if abs(high[0] - low[0]) < INTERPOLATION_S:
                break
            q_low, q_high = low[1] * weights["low"], high[1] * weights["high"]
            offset = low[0] - q_low * (high[0] - low[0]) / (q_high - q_low)
        else:
            # overshoot a little, so the next run lands on the other side
            offset -= OVERSHOOT * charge / slope
    else:
        raise SimulationError(f"no balanced fb offset near {vctrl} V in {SEARCHES} runs")

    (x0, q0, w0), (x1, q1, w1) = low, high
    t0, v0 = _ripple_window(w0)
    t1, v1 = _ripple_window(w1)
    t = np.union1d(t0, t1)
    if w0 is w1:
        share, balanced = 0.0, x0
    else:
        share = -q0 / (q1 - q0)
        balanced = x0 + share * (x1 - x0)
    v = (1 - share) * np.interp(t, t0, v0) + share * np.interp(t, t1, v1)
    keep = w0["time"] >= t[0]
    power = mean_power(w0["time"][keep], w0["i(vi_cp)"][keep], sim.corner.vdd)
    return t, v, balanced, power


def nearby_ripple(amplitudes, vctrl, reach=0.25):
    """the larger f_ref ripple amplitude of the lock points within reach of vctrl, {vctrl: V}"""
    near = [amplitude for level, amplitude in amplitudes.items() if abs(level - vctrl) <= reach + 1e-9]
    if not near:
        raise SimulationError(f"no lock point within {reach} V of {vctrl:.3f} V")
    if not all(np.isfinite(a) and a >= 0 for a in near):
        raise ValueError("ripple amplitudes must be finite and not negative")
    return max(near)


def spur_from_ripple(kvco_hz_per_v, amplitude_v, f_ref_hz=F_REF_HZ):
    """reference spur in dBc of a sinusoidal vctrl ripple through the ring gain"""
    if not (np.isfinite(kvco_hz_per_v) and kvco_hz_per_v != 0 and np.isfinite(amplitude_v) and amplitude_v > 0):
        raise ValueError("the ring gain and the ripple must be finite and non-zero")
    return 20 * math.log10(abs(kvco_hz_per_v) * amplitude_v / (2 * f_ref_hz))


def worst_spur(spurs):
    """the highest spur of {n: dBc} as (n, dBc), the first N of equal spurs"""
    if not spurs:
        raise ValueError("no spurs")
    n = max(spurs, key=lambda key: spurs[key])
    return n, spurs[n]


def ripple_amplitude(t, v):
    """f_ref amplitude of a vctrl ripple in V, over its whole reference periods"""
    # spur_dbc with a ring gain of 2 f_ref Hz/V reads the amplitude itself in dB
    return 10 ** (spur_dbc(t, v, F_REF_HZ, 2 * F_REF_HZ) / 20)


def _ring_table(sim):
    return _cache.setdefault(("ring", str(sim.folder)), {})


def read_time(band):
    return SLOW_READ_S if band in SLOW_BANDS else READ_S


def band_survey(sim):
    """frequency of every band at the two survey levels either side of the window middle, in one run:
    the bands are stepped at the lower level, vctrl is raised, and the bands are stepped back"""
    low, high = SURVEY_VCTRLS
    order = list(range(BANDS - 1, -1, -1))
    levels = [(order[0], low, START_SETTLE_S, read_time(order[0]))]
    levels += [(band, low, BAND_SETTLE_S, read_time(band)) for band in order[1:]]
    levels += [(order[-1], high, VCTRL_SETTLE_S, read_time(order[-1]))]
    levels += [(band, high, BAND_SETTLE_S, read_time(band)) for band in reversed(order[:-1])]
    frequencies = ring_run(sim, "ring_survey", levels, SURVEY_FASTEST * max(N_VALUES) * F_REF_HZ)
    table = _ring_table(sim)
    for (band, vctrl, _, _), frequency in zip(levels, frequencies):
        table[(band, round(vctrl, 4))] = frequency
    return table


def band_staircase(sim, band, vctrls, fastest_hz):
    """frequency of one band at vctrl levels, added to the table"""
    # rising steps only, because vreg falls at the pace of the ring load
    vctrls = sorted(vctrls)
    levels = [(band, vctrls[0], START_SETTLE_S, read_time(band))]
    levels += [(band, v, VCTRL_SETTLE_S, read_time(band)) for v in vctrls[1:]]
    frequencies = ring_run(sim, f"ring_band{band}", levels, fastest_hz)
    table = _ring_table(sim)
    for vctrl, frequency in zip(vctrls, frequencies):
        table[(band, round(vctrl, 4))] = frequency
    return table


def _band_curve(table, band):
    points = sorted((v, f) for (b, v), f in table.items() if b == band)
    vctrls = np.array([p[0] for p in points])
    frequencies = np.array([p[1] for p in points])
    if len(points) < 2 or np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"band {band} frequency does not rise with vctrl: {points}")
    return vctrls, frequencies


def _operating_point(vctrls, frequencies, target):
    """vctrl that reaches target on the piecewise-linear curve, and the slope of the segment there;
    a target outside the curve is extrapolated along the end segment"""
    segment = int(np.clip(np.searchsorted(frequencies, target) - 1, 0, len(vctrls) - 2))
    slope = (frequencies[segment + 1] - frequencies[segment]) / (vctrls[segment + 1] - vctrls[segment])
    vctrl = vctrls[segment] + (target - frequencies[segment]) / slope
    inside = frequencies[0] <= target <= frequencies[-1]
    if inside and len(vctrls) > 2:
        # gain at the point itself, between the slopes of the neighbouring segments
        middles = (vctrls[1:] + vctrls[:-1]) / 2
        slopes = np.diff(frequencies) / np.diff(vctrls)
        slope = float(np.interp(vctrl, middles, slopes))
    return float(vctrl), float(slope), inside


def ring_points(sim):
    """(n, band, vctrl, kvco) for each n of N_VALUES. The band is the one whose vctrl lies nearest the
    middle of the window. A survey run reads every band either side of the middle; a band whose
    chosen point lies outside the survey levels is then stepped over the vctrls it needs, and every
    simulated level serves each n that falls near it."""
    table = dict(band_survey(sim))
    middle = sum(VCTRL_WINDOW) / 2

    choices = {}
    for n in N_VALUES:
        target = n * F_REF_HZ
        best = None
        for band in range(BANDS):
            vctrl, _, _ = _operating_point(*_band_curve(table, band), target)
            if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
                continue
            if best is None or abs(vctrl - middle) < abs(best[1] - middle):
                best = (band, vctrl)
        if best is None:
            raise SimulationError(f"no band reaches {target / 1e6:.0f} MHz inside the vctrl window")
        choices[n] = best

    # a grid of levels GAIN_STEP_V apart through the survey levels, so that each point outside them
    # lies between two simulated levels; the first guess comes from the survey's straight line, so a
    # point that the staircase shows to lie beyond it gets one more round of levels
    low, high = SURVEY_VCTRLS
    for _ in range(STAIRCASE_ROUNDS):
        wanted = {}
        for n in N_VALUES:
            band = choices[n][0]
            vctrl, _, inside = _operating_point(*_band_curve(table, band), n * F_REF_HZ)
            if inside:
                continue
            below = math.floor((vctrl - low) / GAIN_STEP_V + 1e-9)
            wanted.setdefault(band, set()).update({below, below + 1})
        if not wanted:
            break
        for band, steps in sorted(wanted.items()):
            vctrls = [round(low + k * GAIN_STEP_V, 4) for k in range(min(steps), max(steps) + 1)]
            while len(vctrls) > 1 and (band, vctrls[-1]) in table:
                vctrls.pop()
            while len(vctrls) > 1 and (band, vctrls[0]) in table:
                vctrls.pop(0)
            fastest = SURVEY_FASTEST * max(table[(band, round(high, 4))], max(N_VALUES) * F_REF_HZ)
            table.update(band_staircase(sim, band, vctrls, fastest))

    points = []
    for n in N_VALUES:
        band = choices[n][0]
        vctrl, kvco, inside = _operating_point(*_band_curve(table, band), n * F_REF_HZ)
        if not inside:
            raise SimulationError(f"n {n}: band {band} was not simulated around {vctrl:.3f} V")
        points.append((n, band, min(max(vctrl, VCTRL_WINDOW[0]), VCTRL_WINDOW[1]), kvco))
    return points


# charge against phase offset and leakage on vctrl

def leakage(sim, vctrl=CURRENT_VCTRL, icp_code=ICP_CODE):
    """steady current in A into vctrl from each device on it, with the pump enabled and idle, the
    preset open and the dac off: keys cp, lpf (its preset switches, carrying what the dac pushes into
    dacout), dac (into dacout) and reg (the regulator input)"""
    key = ("leakage", str(sim.folder), round(vctrl, 4), icp_code)
    if key in _cache:
        return _cache[key]
    vdd = sim.corner.vdd
    levels = {0: "low", 1: "high"}
    lines = supply_lines(vdd) + ["vi_reg rail vdd_reg 0"] + logic_lines(vdd, {"high": 1, "low": 0})
    lines += ["xbias high ibias_cp ibias_reg ibias_ls vdd_bias 0 bias",
              "xload_ls ibias_ls ibias_ls 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1"]
    lines.append(f"xcp low high low high {' '.join(levels[bit] for bit in bits(icp_code, 4))} high ibias_cp "
                 "pin_cp vdd_cp 0 cp")
    lines.append("xlpf pin_lpf low low dacout vdd_lpf 0 lpf")
    lines.append("xdac low low low low low low low pin_dac vdd_dac 0 dac")
    lines.append("vm_dac pin_dac dacout 0")
    lines.append("xreg pin_reg vreg high ibias_reg vdd_reg 0 reg")
    lines.append("xring vreg low low low high ring_out 0 ring")
    lines += [f"vm_{name} vctrl pin_{name} 0" for name in ("cp", "lpf", "reg")]
    lines.append(f"vforce vctrl 0 {vctrl}")

    lines.append(".option rshunt=1e12")

    control = ["op"]
    for name in ("cp", "lpf", "reg"):
        control += [f"let leak_{name} = -i(vm_{name})", f"print leak_{name}"]
    control += ["let leak_dac = i(vm_dac)", "print leak_dac"]
    result = sim.run("pump_leakage" + _code_suffix(icp_code), "\n".join(lines), "\n".join(control))
    currents = {name: result[f"leak_{name}"] for name in ("cp", "lpf", "dac", "reg")}
    for name, current in currents.items():
        if not abs(current) < 1e-5:
            raise SimulationError(f"leakage from {name} into vctrl reads {current:.3e} A")
    _cache[key] = currents
    return currents


def _code_suffix(icp_code):
    return "" if icp_code == ICP_CODE else f"_code{icp_code}"


def _charge_runs(sim, vctrl, filters, icp_code=ICP_CODE):
    """(offset, charge per cycle, waves) of the lock runs at CHARGE_OFFSETS_PS, kept for the ripple"""
    key = ("charge", str(sim.folder), round(vctrl, 4), icp_code)
    if key not in _cache:
        runs = []
        for offset_ps in CHARGE_OFFSETS_PS:
            sign = "m" if offset_ps < 0 else ""
            level = f"{vctrl:.2f}" if icp_code == ICP_CODE else f"{vctrl:.4f}"
            name = f"pump_charge_{level}_{sign}{abs(offset_ps)}ps".replace(".", "p") + _code_suffix(icp_code)
            waves, charge = _run_locked(sim, vctrl, offset_ps * 1e-12, name, filters, icp_code)
            runs.append((offset_ps * 1e-12, charge, waves))
        _cache[key] = runs
    return _cache[key]


def charge_characteristic(sim, vctrl=CURRENT_VCTRL, icp_code=ICP_CODE):
    """net charge per reference cycle that the PFD and pump put into vctrl against the fb offset
    (fb edge minus ref edge, positive when fb is late), with vctrl held near a level on the filter and
    the pump at icp_code.

    offsets_s and charge_c are arrays of the same length. charge_c holds the pulses' charge alone:
    the idle leakage of every device on vctrl is leakage_a, a steady current that flows through the
    whole cycle, so a cycle puts charge_c + leakage_a / f_ref into vctrl."""
    if icp_code not in range(16):
        raise ValueError(f"pump code {icp_code} is outside 0..15")
    filters = filter_values(sim)
    currents = leakage(sim, vctrl, icp_code)
    runs = _charge_runs(sim, vctrl, filters, icp_code)

    # the lock runs carry the pump, filter and dac, so their idle share is taken out
    in_runs = currents["cp"] + currents["lpf"]
    return {
        "offsets_s": np.array([run[0] for run in runs]),
        "charge_c": np.array([run[1] - in_runs * T_REF_S for run in runs]),
        "leakage_a": float(sum(currents.values()) - currents["dac"]),
        "vctrl_v": vctrl,
        "icp_code": icp_code,
    }


def static_offset(offsets_s, charge_c, leakage_a, t_ref_s=T_REF_S):
    """fb offset in s where the charge per cycle, leakage included, is zero, linear between points;
    outside the points it follows the end segment"""
    offsets = np.asarray(offsets_s, dtype=float)
    charges = np.asarray(charge_c, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 2 or offsets.shape != charges.shape:
        raise ValueError("offsets and charges must be arrays of the same length, at least two")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)) and np.isfinite(leakage_a)):
        raise ValueError("offsets, charges and leakage must be finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order] + leakage_a * t_ref_s
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets repeat")
    if np.any(np.diff(charges) <= 0):
        raise SimulationError("the charge per cycle does not rise with the fb offset")
    segment = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, len(offsets) - 2))
    x0, x1 = offsets[segment], offsets[segment + 1]
    q0, q1 = charges[segment], charges[segment + 1]
    return float(x0 - q0 * (x1 - x0) / (q1 - q0))


def droop(sim, vctrl, offset_s):
    """vctrl fall in V over 1 us after the reference stops while locked"""
    stop_ref = FIRST_REF_S + 3 * T_REF_S
    stop = stop_ref + DROOP_S + T_REF_S

    # fb stops once ref_lost has gated the pump, which leaves the hold to the leakage alone
    lines = _loop_lines(sim, vctrl, offset_s, stop, ref_stop_s=stop_ref, fb_stop_s=stop_ref + 3 * T_REF_S)
    lines.append(f".tran {DROOP_STEP_S:.3e} {stop:.6e} 0 {DROOP_STEP_S:.3e}")
    before = stop_ref - T_REF_S / 4
    after = before + DROOP_S
    control = ["run", f"meas tran v_before find v(vctrl) at={before:.6e}",
               f"meas tran v_after find v(vctrl) at={after:.6e}",
               f"meas tran lost find v(ref_lost) at={stop_ref + 2 * T_REF_S:.6e}"]
    result = sim.run("pump_droop", "\n".join(lines), "\n".join(control))
    if result["lost"] < sim.corner.vdd / 2:
        raise SimulationError("ref_lost was not raised after the reference stopped")
    return result["v_before"] - result["v_after"]


def measure(sim):
    filters = filter_values(sim)
    (up, down), = code_currents(sim, [ICP_CODE])

    # the search starts at the middle of the window and carries its offset outwards
    # A mismatch sample only serves the spur row, so it skips the charge characteristic and the
    # leakage, which the static offset row judges on the nominal run.
    nominal = not sim.corner.seed
    figures = {}
    offset = 0.0
    if nominal:
        characteristic = charge_characteristic(sim)
        offset = static_offset(characteristic["offsets_s"], characteristic["charge_c"], characteristic["leakage_a"])
        figures["static_offset_ps"] = offset * 1e12
        figures["leakage_na"] = characteristic["leakage_a"] * 1e9
        for point, charge in zip(characteristic["offsets_s"], characteristic["charge_c"]):
            label = f"{'m' if point < 0 else ''}{abs(round(point * 1e12))}ps"
            figures[f"charge_{label}_fc"] = charge * 1e15
        for name, current in leakage(sim).items():
            figures[f"leak_{name}_na"] = current * 1e9

    amplitudes = {}
    offsets = {}
    powers = {}
    for vctrl in sorted(RIPPLE_VCTRLS, key=lambda v: abs(v - CURRENT_VCTRL)):
        name = f"pump_lock_{vctrl:.2f}".replace(".", "p")
        runs = _charge_runs(sim, vctrl, filters) if nominal and vctrl == CURRENT_VCTRL else ()
        t, v, offset, power = locked_ripple(sim, vctrl, filters, name, (up + down) / 2, offset, runs)
        offsets[vctrl] = offset
        powers[vctrl] = power
        amplitudes[vctrl] = ripple_amplitude(t, v)

    spurs = {}
    points = {}
    for n, band, vctrl, kvco in ring_points(sim):
        spur = spur_from_ripple(kvco, nearby_ripple(amplitudes, vctrl))
        spurs[n] = spur
        points[f"spur_n{n}_dbc"] = spur
        points[f"band_n{n}"] = band
        points[f"kvco_n{n}_mhz_per_v"] = kvco / 1e6
        points[f"vctrl_n{n}_v"] = vctrl

    middle = RIPPLE_VCTRLS[1]
    figures = {
        **figures,
        "spur_dbc": worst_spur(spurs)[1],
        "icp_ua": 1e6 * (up + down) / 2,
        "cp_power_mw": 1e3 * powers[middle],
        **points,
        **{f"ripple_{v:.2f}_uv".replace(".", "p"): 1e6 * amplitudes[v] for v in RIPPLE_VCTRLS},
        **{f"offset_{v:.2f}_ps".replace(".", "p"): 1e12 * offsets[v] for v in RIPPLE_VCTRLS},
    }
    if nominal:
        figures["droop_mv"] = 1e3 * droop(sim, middle, offsets[middle])
        figures["mismatch_pct"] = mismatch(sim)
    figures["vcp_drop_mv"] = 1e3 * rail_drop(sim)
    figures["input_skew_ps"] = 1e12 * input_skew(sim)
    figures["divider_load_ua"] = 1e6 * divider_rail_load(sim)
    figures["cpu_s"] = sim.cpu_seconds
    return figures
