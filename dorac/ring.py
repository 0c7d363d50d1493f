import numpy as np

from dorac.measure import crossings, frequency, mean_power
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
FASTEST_HZ = 2.0e9
STEPS_PER_PERIOD = 50

# follower step and rail ripple; the pass device only sources, so vreg falls to its loaded
# level at the ring load's pace after the ring starts, and the step waits for that
STEP_VCTRL = 1.05
STEP_SIZE = 0.02
STEP_AT_S = 100e-9
STEP_END_S = 170e-9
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


def staircase(levels, start, read_s=READ_S):
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        begin = start + index * (SETTLE_S + read_s)
        if index:
            points.append((begin, levels[index - 1]))
            points.append((begin + 1e-9, level))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def windows(count, start, read_s=READ_S):
    """(from, to) of the read window at every staircase level"""
    return [(start + index * (SETTLE_S + read_s) + SETTLE_S, start + (index + 1) * (SETTLE_S + read_s))
            for index in range(count)]


def max_step(fastest_hz):
    return 1 / (STEPS_PER_PERIOD * fastest_hz)


def run_staircase(sim, name, band, levels, start, fastest_hz=FASTEST_HZ, read_s=READ_S):
    """one transient per band, a vctrl staircase; returns the table and read windows"""
    step = max_step(fastest_hz)
    vctrl = f"vctrl vctrl 0 pwl({staircase(levels, start, read_s)})"
    stop = start + len(levels) * (SETTLE_S + read_s)
    data = sim.path(f"{name}.txt")
    control = f"""
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ls_out) v(ring_out) v(vreg) v(vclk) v(vctrl) i(vi_bias) i(vi_reg) i(vi_vclkf) i(vdd)
"""
    sim.run(name, chain(sim, band, vctrl), control)
    return read_table(data), windows(len(levels), start, read_s)


def read_staircase(sim, name, band, levels, start, fastest_hz=FASTEST_HZ):
    """read_points of a band's staircase, run again with every read window two and then four times as
    long while a window holds fewer than two periods"""
    for stretch in READ_STRETCHES:
        data, spans = run_staircase(sim, name, band, levels, start, fastest_hz, stretch * READ_S)
        try:
            points = read_points(data, spans)
        except ValueError as error:
            short = error
            continue
        if stretch > 1:
            print(f"{name}: read windows {stretch} times as long")
        return points
    raise SimulationError(f"{name}: {short} with read windows {READ_STRETCHES[-1]} times as long")


def read_points(table, spans):
    t = table["time"]
    rows = []
    for begin, end in spans:
        keep = (t >= begin) & (t <= end)
        if np.count_nonzero(keep) < 100:
            raise SimulationError(f"read window {begin:.3e}..{end:.3e} s holds too few samples")
        time = t[keep]
        vclk = float(np.mean(table["v(vclk)"][keep]))
        rows.append({
            "frequency": frequency(time, table["v(ls_out)"][keep], vclk / 2),
            "vreg": float(np.mean(table["v(vreg)"][keep])),
            "vclk": vclk,
            "keep": keep,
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
    levels = [vctrl]
    vctrl_line = f"vctrl vctrl 0 {vctrl:.4f}"
    stop = START_LEVEL_S + SETTLE_S + READ_S
    step = max_step(fastest_hz)
    data = sim.path(f"power_band{band}.txt")
    control = f"""
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ls_out) v(vreg) v(vclk) i(vi_bias) i(vi_reg) i(vi_vclkf) i(vm_ring)
"""
    circuit = chain(sim, band, vctrl_line).replace("xring vreg ", "vm_ring vreg vreg_ring 0\nxring vreg_ring ")
    if "vm_ring" not in circuit:
        raise SimulationError("ring supply meter not placed")
    sim.run(f"power_band{band}", circuit, control)
    table = read_table(data)
    point = read_points(table, windows(len(levels), START_LEVEL_S))[0]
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
    if cycles < 4:
        raise SimulationError("too few ring periods to average vreg")
    stop = begin + cycles * period
    grid = np.linspace(begin, stop, 20 * cycles + 1)
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - begin))


def regulator(sim, band=3, fastest_hz=FASTEST_HZ):
    """follower gain, bandwidth and time constant of vreg after a vctrl step, and rail rejection"""
    key = ("regulator", str(sim.folder), sim.corner.name, band)
    if key in _cache:
        return _cache[key]
    ripple_at = STEP_END_S
    stop = ripple_at + (RIPPLE_CYCLES + 4) / RIPPLE_HZ
    vctrl = (f"vctrl vctrl 0 pwl(0 {STEP_VCTRL:.4f} {STEP_AT_S:.4e} {STEP_VCTRL:.4f} "
             f"{STEP_AT_S + EDGE_S:.4e} {STEP_VCTRL + STEP_SIZE:.4f})")
    data = sim.path("regulator.txt")
    step = max_step(fastest_hz)
    control = f"""
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ring_out) v(vreg) v(vdd)
"""
    sim.run("regulator", chain(sim, band, vctrl, ripple=(RIPPLE_V, RIPPLE_HZ, ripple_at)), control)
    table = read_table(data)
    t, vreg = table["time"], table["v(vreg)"]

    # ring period, to average the ring's own ripple out of vreg
    keep = (t > STEP_AT_S - 30e-9) & (t < STEP_AT_S)
    ring_period = 1 / frequency(t[keep], table["v(ring_out)"][keep], float(np.mean(vreg[keep])) / 2)
    before = settled(t, vreg, ring_period, STEP_AT_S - 30e-9, STEP_AT_S)
    after = settled(t, vreg, ring_period, STEP_END_S - 40e-9, STEP_END_S)
    follower = (after - before) / STEP_SIZE

    # moving average over one ring period, then the 10 % and 90 % crossings of the step
    grid = np.arange(STEP_AT_S - 10e-9, STEP_END_S, ring_period / 20)
    smooth = np.convolve(np.interp(grid, t, vreg), np.ones(20) / 20, mode="valid")
    centre = grid[19:] - ring_period / 2
    share = (smooth - before) / (after - before)
    after_step = centre > STEP_AT_S
    rise10 = crossings(centre[after_step], share[after_step], 0.1)
    rise90 = crossings(centre[after_step], share[after_step], 0.9)
    if len(rise10) == 0 or len(rise90) == 0:
        raise SimulationError("vreg step response has no 10 % or 90 % crossing")
    rise = float(rise90[0] - rise10[0])
    tau = rise / np.log(9)

    # rail ripple against vreg ripple at the ripple frequency, whole cycles after 4 to settle
    begin = ripple_at + 4 / RIPPLE_HZ
    grid = np.linspace(begin, begin + RIPPLE_CYCLES / RIPPLE_HZ, 200 * RIPPLE_CYCLES + 1)[:-1]
    phasor = np.exp(-2j * np.pi * RIPPLE_HZ * grid)
    rail = 2 * abs(np.mean(np.interp(grid, t, table["v(vdd)"]) * phasor))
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
    reg = regulator(sim, REGULATOR_BAND, 1.2 * max(table[REGULATOR_BAND]))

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
