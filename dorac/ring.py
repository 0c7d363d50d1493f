import numpy as np

from dorac.measure import crossings, mean_power
from dorac.spice import SimulationError, read_table

BANDS = 8
VCTRLS = (0.80, 0.90, 1.00, 1.10, 1.20, 1.30)
TARGET_HZ = 800e6
EDGE_S = 50e-12
START_S = 2e-9

# staircase timing; vreg slews about 4 mV/ns on a rising step of 120 mV, so each level settles 34 ns
SETTLE_S = 34e-9
READ_S = 15e-9
READ_STRETCHES = (1, 2, 4)
START_LEVEL_S = 40e-9
LEAST_PERIODS = 2

# A level counts as settled while vreg moves less than this across its read window, about 0.5 % of the
# frequency. vreg near the rail settles slowly, and the 1.30 V level moved 2.9 mV at tt.
VREG_SETTLED_V = 5e-3
WAIT_STRETCHES = (1, 2, 4)
FASTEST_HZ = 2.0e9
STEPS_PER_PERIOD = 50

# follower step and rail ripple; the pass device only sources, so vreg falls to its loaded
# level at the ring load's pace after the ring starts, and the step waits for that
STEP_VCTRL = 1.05
STEP_SIZE = 0.02
STEP_AT_S = 100e-9
STEP_END_S = 170e-9
BEFORE_STEP_CYCLES = 15
AFTER_STEP_CYCLES = 21
START_WAIT_S = 70e-9
STEP_WAIT_S = 30e-9
AVERAGE_CYCLES = 4
STEP_SETTLED_V = 1e-4
RIPPLE_HZ = 80e6
RIPPLE_V = 0.025
RIPPLE_CYCLES = 12
GAIN_DELTA = 0.025
REGULATOR_BAND = 3

# vreg over vctrl set by the regulator's feedback divider (one unit over five)
DIVIDER_GAIN = 1.2

WIRE_F = 20e-15
RING_OUT_WIRE_F = 15e-15
LOAD_WIRE_F = 30e-15

_cache = {}


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def logic_input(name, node, vdd, level=None, switch_at=None):
    """1.8 V logic input through a kit buffer from a source with 50 ps edges"""
    if switch_at is None:
        source = f"vs_{name} s_{name} 0 {level * vdd:.4f}"
    else:
        source = f"vs_{name} s_{name} 0 pwl(0 0 {switch_at:.4e} 0 {switch_at + EDGE_S:.4e} {vdd:.4f})"
    return [source, f"xs_{name} s_{name} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"]


def chain(sim, band, vctrl_source, ripple=None):
    """bias, regulator, ring, level shifter on its own vclkf, and the pre-driver input as load"""
    vdd = sim.corner.vdd
    lines = []
    if ripple:
        lines.append(f"vdd vdd0 0 {vdd:.4f}")
        lines.append(f"vrip vdd vdd0 sin(0 {ripple[0]:.4f} {ripple[1]:.4e} {ripple[2]:.4e} 0)")
    else:
        lines.append(f"vdd vdd 0 {vdd:.4f}")

    # supplies metered per block
    for block in ("bias", "reg", "vclkf", "load"):
        lines.append(f"vi_{block} vdd vdd_{block} 0")

    # static inputs share one buffer per level, the enables one switching buffer
    lines += logic_input("high", "logic_high", vdd, level=1)
    lines += logic_input("low", "logic_low", vdd, level=0)
    lines += logic_input("start", "logic_start", vdd, switch_at=START_S)
    levels = {0: "logic_low", 1: "logic_high"}
    band_nets = [levels[level] for level in bits(band, 3)]

    lines.append(vctrl_source)
    lines += [
        "xbias logic_high ibias_cp ibias_reg ibias_ls vdd_bias 0 bias",
        "xreg vctrl vreg logic_high ibias_reg vdd_reg 0 reg",
        f"xring vreg {' '.join(band_nets)} logic_start ring_out 0 ring",
        "xvclkf vdd_vclkf vclk 0 vclkf",
        "xls ring_out logic_start ls_out vreg vclk 0 ls",
        "xload ls_out 0 0 vdd_load vdd_load load_out sky130_fd_sc_hd__inv_4",
        # diode sinks on the pump's bias and the spare level-shifter copy
        "xd_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "xd_ls ibias_ls ibias_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        f"cw_ring ring_out 0 {RING_OUT_WIRE_F:.3e}",
        f"cw_ls ls_out 0 {LOAD_WIRE_F:.3e}",
        f"cw_bias ibias_reg 0 {WIRE_F:.3e}",
        f"cl_load load_out 0 {WIRE_F:.3e}",
        ".options method=trap",
    ]
    return "\n".join(lines)


class ShortWindow(ValueError):
    pass


class Unsettled(ValueError):
    pass


def staircase(levels, start, read_s=READ_S, settle_s=SETTLE_S):
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        begin = start + index * (settle_s + read_s)
        if index:
            points.append((begin, levels[index - 1]))
            points.append((begin + 1e-9, level))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def windows(count, start, read_s=READ_S, settle_s=SETTLE_S):
    """(from, to) of the read window at every staircase level"""
    return [(start + index * (settle_s + read_s) + settle_s, start + (index + 1) * (settle_s + read_s))
            for index in range(count)]


def max_step(fastest_hz):
    return 1 / (STEPS_PER_PERIOD * fastest_hz)


def run_staircase(sim, name, band, levels, start, fastest_hz=FASTEST_HZ, read_s=READ_S, settle_s=SETTLE_S):
    """one transient per band, a vctrl staircase; returns the table and read windows"""
    step = max_step(fastest_hz)
    vctrl = f"vctrl vctrl 0 pwl({staircase(levels, start, read_s, settle_s)})"
    stop = start + len(levels) * (settle_s + read_s)
    data = sim.path(f"{name}.txt")
    control = f"""
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ls_out) v(ring_out) v(vreg) v(vclk) v(vctrl) i(vi_bias) i(vi_reg) i(vi_vclkf) i(vdd)
"""
    sim.run(name, chain(sim, band, vctrl), control)
    return read_table(data), windows(len(levels), start, read_s, settle_s)


def stretched(name, attempt):
    """attempt(read_stretch, wait_stretch) run again with the reads stretched while it raises ShortWindow and
    with the waits stretched while it raises Unsettled, each through its own list of stretches"""
    read, wait = 0, 0
    while True:
        try:
            result = attempt(READ_STRETCHES[read], WAIT_STRETCHES[wait])
        except ShortWindow as error:
            if read + 1 == len(READ_STRETCHES):
                raise SimulationError(f"{name}: {error} with read windows {READ_STRETCHES[-1]} times as long") from None
            read += 1
            continue
        except Unsettled as error:
            if wait + 1 == len(WAIT_STRETCHES):
                raise SimulationError(f"{name}: {error} with every wait {WAIT_STRETCHES[-1]} times as long") from None
            wait += 1
            continue
        if READ_STRETCHES[read] > 1:
            print(f"{name}: read windows {READ_STRETCHES[read]} times as long")
        if WAIT_STRETCHES[wait] > 1:
            print(f"{name}: every wait {WAIT_STRETCHES[wait]} times as long")
        return result


def check_settled(points, tolerance=VREG_SETTLED_V):
    """raises Unsettled for the first point whose vreg moves tolerance or more across its window"""
    for index, point in enumerate(points):
        if not abs(point["movement"]) < tolerance:
            raise Unsettled(f"vreg moves {1e3 * point['movement']:+.2f} mV across read window {index + 1}, "
                            f"{1e3 * tolerance:.0f} mV allowed")
    return points


def read_staircase(sim, name, band, levels, start, fastest_hz=FASTEST_HZ):
    """read_points of a band's staircase, run again with every read window two and then four times as
    long while a window holds fewer than two periods, and with every wait two and then four times as
    long while vreg still moves across a window"""
    def attempt(read_stretch, wait_stretch):
        data, spans = run_staircase(sim, name, band, levels, wait_stretch * start, fastest_hz,
                                    read_stretch * READ_S, wait_stretch * SETTLE_S)
        return check_settled(read_points(data, spans))

    return stretched(name, attempt)


def _period_mean(t, v, begin, end):
    grid = np.linspace(begin, end, 101)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (end - begin))


def read_points(table, spans):
    """frequency, vreg and vclk over each window, and vreg's movement from its first period to its last;
    a window holding fewer than LEAST_PERIODS periods raises ShortWindow"""
    t = table["time"]
    rows = []
    for begin, end in spans:
        keep = (t >= begin) & (t <= end)
        if np.count_nonzero(keep) < 100:
            raise SimulationError(f"read window {begin:.3e}..{end:.3e} s holds too few samples")
        time = t[keep]
        vclk = float(np.mean(table["v(vclk)"][keep]))
        edges = crossings(time, table["v(ls_out)"][keep], vclk / 2)
        if len(edges) < LEAST_PERIODS + 1:
            raise ShortWindow(f"read window {begin:.3e}..{end:.3e} s holds {max(len(edges) - 1, 0)} periods, "
                              f"{LEAST_PERIODS} needed")
        period = float((edges[-1] - edges[0]) / (len(edges) - 1))
        vreg = table["v(vreg)"]
        rows.append({
            "frequency": 1 / period,
            "vreg": float(np.mean(vreg[keep])),
            "vclk": vclk,
            "keep": keep,
            "movement": _period_mean(t, vreg, end - period, end) - _period_mean(t, vreg, begin, begin + period),
        })
    return rows


def tuning(sim, bands, vctrls):
    """frequency in Hz at the level shifter output for every band and vctrl, through the regulator"""
    key = ("tuning", str(sim.folder), sim.corner.name, tuple(bands), tuple(float(v) for v in vctrls))
    if key in _cache:
        return _cache[key]
    vctrls = [float(v) for v in vctrls]
    # the first level also covers the ring start-up; bands run fastest first, and each
    # band's time step follows the fastest frequency of the band before it
    table = np.zeros((len(bands), len(vctrls)))
    vregs = np.zeros_like(table)
    fastest = FASTEST_HZ
    for row, band in sorted(enumerate(bands), key=lambda item: item[1]):
        points = read_staircase(sim, f"tuning_band{band}", band, vctrls, START_LEVEL_S, fastest)
        table[row] = [p["frequency"] for p in points]
        vregs[row] = [p["vreg"] for p in points]
        fastest = 1.2 * max(table[row])
    _cache[key] = table
    _cache[("vreg",) + key[1:]] = vregs
    return table


def gain(sim, band, vctrl, fastest_hz=FASTEST_HZ):
    """(frequency in Hz, kvco in Hz/V) at vctrl, from two points 25 mV either side"""
    key = ("gain", str(sim.folder), sim.corner.name, int(band), round(float(vctrl), 4))
    if key in _cache:
        return _cache[key]
    levels = [vctrl - GAIN_DELTA, vctrl + GAIN_DELTA]
    points = read_staircase(sim, f"gain_band{band}", band, levels, START_LEVEL_S, fastest_hz)
    low, high = points[0]["frequency"], points[1]["frequency"]
    result = ((low + high) / 2, (high - low) / (2 * GAIN_DELTA))
    _cache[key] = result
    return result


def block_power(sim, table, point):
    """power in W of ring and level shifter, of the regulator with its drop, and of the bias"""
    keep = point["keep"]
    t = table["time"]
    vdd = sim.corner.vdd

    # vreg power is the ring load, the rest of the regulator supply is its own drop and bias
    reg_in = mean_power(t[keep], table["i(vi_reg)"][keep], vdd)
    vclkf_in = mean_power(t[keep], table["i(vi_vclkf)"][keep], vdd)
    bias_in = mean_power(t[keep], table["i(vi_bias)"][keep], vdd)
    return {"reg_supply": reg_in, "vclkf_supply": vclkf_in, "bias": bias_in}


def ring_power(sim, band, vctrl, fastest_hz=FASTEST_HZ):
    """block powers at one point, the ring's own from the regulator output current"""
    vctrl_line = f"vctrl vctrl 0 {vctrl:.4f}"
    step = max_step(fastest_hz)
    name = f"power_band{band}"
    data = sim.path(f"{name}.txt")
    circuit = chain(sim, band, vctrl_line).replace("xring vreg ", "vm_ring vreg vreg_ring 0\nxring vreg_ring ")
    if "vm_ring" not in circuit:
        raise SimulationError("ring supply meter not placed")

    def attempt(read_stretch, wait_stretch):
        start, read_s, settle_s = wait_stretch * START_LEVEL_S, read_stretch * READ_S, wait_stretch * SETTLE_S
        control = f"""
tran {step:.3e} {start + settle_s + read_s:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ls_out) v(vreg) v(vclk) i(vi_bias) i(vi_reg) i(vi_vclkf) i(vm_ring)
"""
        sim.run(name, circuit, control)
        table = read_table(data)
        return table, check_settled(read_points(table, windows(1, start, read_s, settle_s)))[0]

    table, point = stretched(name, attempt)
    keep = point["keep"]
    t = table["time"][keep]
    ring_w = mean_power(t, table["i(vm_ring)"][keep], table["v(vreg)"][keep])
    figures = block_power(sim, table, point)
    figures["ring"] = ring_w
    figures["frequency"] = point["frequency"]
    return figures


def settled(t, v, period, begin, end):
    """mean of v over whole ring periods inside begin..end"""
    cycles = int((end - begin) / period)
    if cycles < AVERAGE_CYCLES:
        raise SimulationError("too few ring periods to average vreg")
    stop = begin + cycles * period
    grid = np.linspace(begin, stop, 20 * cycles + 1)
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - begin))


def window_drift(t, v, period, begin, end):
    """mean of v over the last AVERAGE_CYCLES ring periods of begin..end less that over the first"""
    span = AVERAGE_CYCLES * period
    if end - begin < 2 * span:
        raise SimulationError("too few ring periods to read vreg's drift")
    return settled(t, v, period, end - span * 1.001, end) - settled(t, v, period, begin, begin + span * 1.001)


def step_times(ring_hz, stretch=1):
    """(step, end of the step's wait, first read before the step, first read after it) in s; each wait is
    stretch times the nominal one, or its lead-in and read window where those take longer"""
    before = BEFORE_STEP_CYCLES / ring_hz
    after = AFTER_STEP_CYCLES / ring_hz
    step_at = stretch * max(STEP_AT_S, START_WAIT_S + before)
    end = step_at + stretch * max(STEP_END_S - STEP_AT_S, STEP_WAIT_S + after)
    return step_at, end, step_at - before, end - after


def regulator(sim, band=3, fastest_hz=FASTEST_HZ, ring_hz=None):
    """follower gain, bandwidth and time constant of vreg after a vctrl step, and rail rejection; the
    reads before and after the step span whole ring periods at ring_hz, and the waits are stretched
    while vreg still drifts across either read"""
    key = ("regulator", str(sim.folder), sim.corner.name, band)
    if key in _cache:
        return _cache[key]
    if ring_hz is None:
        ring_hz = BEFORE_STEP_CYCLES / (STEP_AT_S - START_WAIT_S)
    step = max_step(fastest_hz)
    data = sim.path("regulator.txt")

    def attempt(read_stretch, wait_stretch):
        step_at, end, before_from, after_from = step_times(ring_hz, wait_stretch)
        stop = end + (RIPPLE_CYCLES + 4) / RIPPLE_HZ
        vctrl = (f"vctrl vctrl 0 pwl(0 {STEP_VCTRL:.4f} {step_at:.4e} {STEP_VCTRL:.4f} "
                 f"{step_at + EDGE_S:.4e} {STEP_VCTRL + STEP_SIZE:.4f})")
        control = f"""
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ring_out) v(vreg) v(vdd)
"""
        sim.run("regulator", chain(sim, band, vctrl, ripple=(RIPPLE_V, RIPPLE_HZ, end)), control)
        table = read_table(data)
        t, vreg = table["time"], table["v(vreg)"]

        # ring period, to average the ring's own ripple out of vreg
        keep = (t > before_from) & (t < step_at)
        edges = crossings(t[keep], table["v(ring_out)"][keep], float(np.mean(vreg[keep])) / 2)
        if len(edges) < 2 * AVERAGE_CYCLES + 1:
            raise ShortWindow(f"{len(edges)} ring edges in the read before the step")
        ring_period = float((edges[-1] - edges[0]) / (len(edges) - 1))
        for name, begin, stop_at in (("before", before_from, step_at), ("after", after_from, end)):
            drift = window_drift(t, vreg, ring_period, begin, stop_at)
            if not abs(drift) < STEP_SETTLED_V:
                raise Unsettled(f"vreg drifts {1e3 * drift:+.3f} mV across the read {name} the step")
        return t, vreg, table["v(vdd)"], ring_period, (step_at, end, before_from, after_from)

    t, vreg, vdd, ring_period, (step_at, end, before_from, after_from) = stretched("regulator", attempt)
    before = settled(t, vreg, ring_period, before_from, step_at)
    after = settled(t, vreg, ring_period, after_from, end)
    follower = (after - before) / STEP_SIZE

    # moving average over one ring period, then the 10 % and 90 % crossings of the step
    grid = np.arange(step_at - 10e-9, end, ring_period / 20)
    smooth = np.convolve(np.interp(grid, t, vreg), np.ones(20) / 20, mode="valid")
    centre = grid[19:] - ring_period / 2
    share = (smooth - before) / (after - before)
    after_step = centre > step_at
    rise10 = crossings(centre[after_step], share[after_step], 0.1)
    rise90 = crossings(centre[after_step], share[after_step], 0.9)
    if len(rise10) == 0 or len(rise90) == 0:
        raise SimulationError("vreg step response has no 10 % or 90 % crossing")
    rise = float(rise90[0] - rise10[0])
    tau = rise / np.log(9)

    # rail ripple against vreg ripple at the ripple frequency, whole cycles after 4 to settle
    begin = end + 4 / RIPPLE_HZ
    grid = np.linspace(begin, begin + RIPPLE_CYCLES / RIPPLE_HZ, 200 * RIPPLE_CYCLES + 1)[:-1]
    phasor = np.exp(-2j * np.pi * RIPPLE_HZ * grid)
    rail = 2 * abs(np.mean(np.interp(grid, t, vdd) * phasor))
    out = 2 * abs(np.mean(np.interp(grid, t, vreg) * phasor))
    if rail <= 0 or out <= 0:
        raise SimulationError("ripple component not found")

    result = {
        "follower_gain": follower,
        "bandwidth_hz": 1 / (2 * np.pi * tau),
        "tau_s": tau,
        "rejection_80mhz_db": 20 * np.log10(out / rail),
        "vreg_at_1v05": before,
    }
    _cache[key] = result
    return result


def overlaps(table):
    """overlap in % of each band with the next, as a share of the frequency where they meet"""
    if len(table) < 2:
        raise SimulationError("overlap needs at least two bands")
    shares = []
    for band in range(len(table) - 1):
        low_a, high_a = np.min(table[band]), np.max(table[band])
        low_b, high_b = np.min(table[band + 1]), np.max(table[band + 1])
        top, bottom = min(high_a, high_b), max(low_a, low_b)
        shares.append(100 * (top - bottom) / ((top + bottom) / 2))
    return shares


def band_overlap(table):
    return float(min(overlaps(table)))


def band_overlap_max(table):
    return float(max(overlaps(table)))


def follower_offset(vreg, vctrl):
    """vreg above the divider's share of vctrl, in V"""
    return float(vreg - DIVIDER_GAIN * vctrl)


def point_near(table, vctrls, target):
    """band and vctrl that reach target with vctrl nearest the middle of the window"""
    middle = (vctrls[0] + vctrls[-1]) / 2
    best = None
    for band, row in enumerate(table):
        order = np.argsort(row)
        if not row[order[0]] <= target <= row[order[-1]]:
            continue
        vctrl = float(np.interp(target, row[order], np.asarray(vctrls)[order]))
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (band, vctrl)
    if best is None:
        raise SimulationError(f"no band reaches {target / 1e6:.0f} MHz")
    return best


def measure(sim):
    bands = list(range(BANDS))
    table = tuning(sim, bands, VCTRLS)
    vregs = _cache[("vreg", str(sim.folder), sim.corner.name, tuple(bands), tuple(VCTRLS))]
    for band in bands:
        cells = " ".join(f"{f / 1e6:7.1f}" for f in table[band])
        levels = " ".join(f"{v:6.3f}" for v in vregs[band])
        print(f"band {band} MHz {cells}   vreg {levels}")

    band, vctrl = point_near(table, VCTRLS, TARGET_HZ)
    fastest = 1.2 * max(table[band])
    frequency_hz, kvco = gain(sim, band, vctrl, fastest)
    power = ring_power(sim, band, vctrl, fastest)
    ring_hz = float(np.interp(STEP_VCTRL, VCTRLS, table[REGULATOR_BAND]))
    reg = regulator(sim, REGULATOR_BAND, 1.2 * max(table[REGULATOR_BAND]), ring_hz)

    figures = {
        "fmin_mhz": float(np.min(table[-1])) / 1e6,
        "fmax_mhz": float(np.max(table[0])) / 1e6,
        "vreg_top_v": float(vregs[0][-1]),
        "band_overlap_pct": band_overlap(table),
        "band_overlap_max_pct": band_overlap_max(table),
        "follower_offset_mv": 1e3 * follower_offset(vregs[-1][0], VCTRLS[0]),
        "follower_gain": reg["follower_gain"],
        "bandwidth_mhz": reg["bandwidth_hz"] / 1e6,
        "tau_ns": reg["tau_s"] * 1e9,
        "rejection_80mhz_db": reg["rejection_80mhz_db"],
        "kvco_norm_per_v": kvco / frequency_hz,
        "kvco_band": band,
        "kvco_vctrl": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "ring_ls_power_mw": (power["ring"] + power["vclkf_supply"]) * 1e3,
        "reg_power_mw": (power["reg_supply"] - power["ring"]) * 1e3,
        "bias_power_mw": power["bias"] * 1e3,
        "power_frequency_mhz": power["frequency"] / 1e6,
    }
    figures["cpu_seconds"] = sim.cpu_seconds
    return figures
