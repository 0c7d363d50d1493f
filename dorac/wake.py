import numpy as np

from dorac import dividers, model
from dorac.measure import crossings
from dorac.spice import SimulationError, print_figures, read_table

EDGE_S = 50e-12
WAKE_AT_S = 2e-9
STRONG_OFF_S = 330e-9
STOP_S = 390e-9
STEP_S = 40e-12
ENABLES = ("en_bias", "en_reg", "en_ring", "en_ls", "en_sbuf", "coil_on")

# the ring counts as started once every cycle stays within this share of its running frequency
START_TOLERANCE = 0.05
SETTLED_CYCLES = 24
TAP_CYCLES = 8
VCLK_CYCLES = 8
TRAJECTORY_STEP_S = 2e-9

# grid at a ring start in resonant mode
# coil current across the coil model's series resistor, at the sector netlist's default coil_r
COIL_R_OHM = 4.93
COILS = (1, 2)
GRID_RUN_S = 60e-9

WIRE_LOADS = {
    "vctrl": 40e-15, "dacout": 30e-15, "ring_out": 15e-15, "clk": 40e-15, "fbtap": 40e-15,
    "ibias_cp": 30e-15, "ibias_reg": 30e-15, "ibias_ls": 30e-15,
}
SUPPLIES = ("bias", "reg", "dac", "lpf", "vclkf", "sbuf", "svclkf", "coilsw", "local", "tap")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def logic(name, node, vdd, points):
    """a logic input through a kit buffer from a pwl source with 50 ps edges; points are (time, level)"""
    text = " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points)
    return [f"vs_{name} s_{name} 0 pwl({text})",
            f"xs_{name} s_{name} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"]


def rising(at):
    return [(0.0, 0), (at, 0), (at + EDGE_S, 1)]


def falling(at, rise=WAKE_AT_S):
    return [(0.0, 0), (rise, 0), (rise + EDGE_S, 1), (at, 1), (at + EDGE_S, 0)]


def wake_deck(sim, band, dac_code, sbuf_at=WAKE_AT_S, strong=None):
    """standby, then every block enabled at the wake, the sector buffer at sbuf_at, and the strong leg
    from the wake until CLOSE turns it off, or held at the level given in strong"""
    vdd = sim.corner.vdd
    lines = [f"vdd vdd 0 {vdd:.4f}"]
    lines += [f"vi_{name} vdd vdd_{name} 0" for name in SUPPLIES]

    # standby, then POWER and CLOSE
    for enable in ENABLES:
        lines += logic(enable, enable, vdd, rising(sbuf_at if enable == "en_sbuf" else WAKE_AT_S))
    lines += logic("strong", "strong", vdd, falling(STRONG_OFF_S) if strong is None else [(0.0, strong)])
    lines += logic("high", "high", vdd, [(0.0, 1)])
    lines += logic("low", "low", vdd, [(0.0, 0)])
    level = {0: "low", 1: "high"}
    band_nets = " ".join(level[b] for b in bits(band, 3))
    code_nets = " ".join(level[b] for b in bits(dac_code, 6))

    lines += [
        "xbias en_bias ibias_cp ibias_reg ibias_ls vdd_bias 0 bias",
        "xd_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "xd_ls ibias_ls ibias_ls 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        f"xdac {code_nets} high dacout vdd_dac 0 dac",
        "xlpf vctrl high low dacout vdd_lpf 0 lpf",
        "xreg vctrl vreg en_reg ibias_reg vdd_reg 0 reg",
        f"xring vreg {band_nets} en_ring ring_out 0 ring",
        "xvclkf vdd_vclkf vclk 0 vclkf",
        "xls ring_out en_ls clk vreg vclk 0 ls",
        "xsector clk strong en_sbuf coil_on grid fbtap vdd_sbuf vdd_svclkf vdd_coilsw vdd_local vdd_tap 0 sector",
        "xl_tap fbtap 0 0 vdd vdd tap_load sky130_fd_sc_hd__inv_2",
    ]
    lines += [f"cw_{node} {node} 0 {value:.3e}" for node, value in WIRE_LOADS.items()]
    lines.append(".options method=trap")
    return "\n".join(lines)


def coil_nodes(coil):
    return f"v(xsector.xcoil{coil}.x)", f"v(xsector.coil{coil})"


def run(sim, band, dac_code, name="wake", stop=STOP_S, **options):
    saved = ["v(vreg)", "v(vctrl)", "v(ring_out)", "v(clk)", "v(grid)", "v(fbtap)", "v(xsector.vclk)", "v(vclk)",
             "v(xsector.mid)"]
    saved += [node for coil in COILS for node in coil_nodes(coil)]
    control = [f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt {' '.join(saved)}"]
    sim.run(name, wake_deck(sim, band, dac_code, **options), "\n".join(control), includes=("sector.spice",))
    return read_table(sim.path(f"{name}.txt"))


def grid_excursion(waves, begin, end):
    """peak current of each coil in A and the midrail's lowest and highest level in V between begin and end"""
    t = waves["time"]
    keep = (t >= begin) & (t <= end)
    if np.count_nonzero(keep) < 2:
        raise SimulationError(f"no time points between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    peaks = {}
    for coil in COILS:
        inner, outer = coil_nodes(coil)
        current = (waves[inner][keep] - waves[outer][keep]) / COIL_R_OHM
        peaks[coil] = float(np.max(np.abs(current)))
    mid = waves["v(xsector.mid)"][keep]
    return {"coil_peak_a": peaks, "mid_min_v": float(np.min(mid)), "mid_max_v": float(np.max(mid))}


def start_figures(start_delay_s, period=dividers.T_REF_S):
    """the start delay against the logic's start count, and the share of the count left over"""
    count = model.START_CYCLES * period
    return [("wake_start_ns", start_delay_s * 1e9), ("wake_start_count_ns", count * 1e9),
            ("wake_start_margin_pct", 100 * (1 - start_delay_s / count))]


def sbuf_start(start_delay_s, period=dividers.T_REF_S):
    """the sector buffer's enable after a ring start in resonant mode, the logic's start count after the wake"""
    if start_delay_s > model.START_CYCLES * period:
        raise SimulationError(f"the ring starts {start_delay_s * 1e9:.1f} ns after its enable, after the logic's "
                              f"{model.START_CYCLES} cycles")
    return WAKE_AT_S + model.START_CYCLES * period


def delayed_start(sim, band, dac_code, start_delay_s, threshold):
    """the resonant-mode ring start: coils closed at the wake, strong leg low, and the sector buffer
    enabled after the start delay; the grid's excursion from the wake, and the ring-to-tap delay from
    the buffer's start less its value at the end"""
    enabled = sbuf_start(start_delay_s)
    stop = enabled + GRID_RUN_S
    waves = run(sim, band, dac_code, name="wake_grid", stop=stop, sbuf_at=enabled, strong=0)
    result = grid_excursion(waves, WAKE_AT_S, stop)
    result["sbuf_start_s"] = enabled - WAKE_AT_S
    result["before_sbuf"] = grid_excursion(waves, WAKE_AT_S, enabled)

    # the first grid edge can come from the enable itself rather than from a clk edge, so its tap edge is left out
    tap, delays, _ = chain_delays(waves["time"], waves, threshold)
    tap, delays = tap[1:], delays[1:]
    final = final_mean(delays, TAP_CYCLES)
    result["shift_time_s"] = np.arange(0.0, GRID_RUN_S, TRAJECTORY_STEP_S)
    result["shift_s"] = np.interp(result["shift_time_s"] + enabled, tap, delays) - final
    return result


def last_cycles(edges, end, cycles):
    """first and last edge of the last cycles whole periods before end"""
    before = np.asarray(edges)[np.asarray(edges) < end]
    if len(before) < cycles + 1:
        raise SimulationError(f"{max(len(before) - 1, 0)} ring periods before {end * 1e9:.1f} ns, {cycles} needed")
    return float(before[-cycles - 1]), float(before[-1])


def final_mean(values, count):
    """mean of the last count values"""
    if len(values) < count:
        raise SimulationError(f"{len(values)} values to average, {count} needed")
    return float(np.mean(values[-count:]))


def preceding(edges, later):
    """for every edge in later, the time since the last edge of edges before it"""
    index = np.searchsorted(edges, later) - 1
    if np.any(index < 0):
        raise SimulationError("an edge has no earlier edge on the stage before it")
    return later - edges[index]


def ring_average(t, v, period, begin, end):
    """v averaged over one ring period, on a grid of a twentieth of a period"""
    grid = np.arange(begin, end, period / 20)
    smooth = np.convolve(np.interp(grid, t, v), np.ones(20) / 20, mode="valid")
    return grid[19:] - period / 2, smooth


def start_delay(ring_edges, settled_hz, tolerance=START_TOLERANCE):
    """time of the first ring edge after which every cycle is within tolerance of settled_hz"""
    if len(ring_edges) < 3:
        raise SimulationError(f"{len(ring_edges)} ring edges after the wake")
    cycle_hz = 1 / np.diff(ring_edges)
    outside = np.flatnonzero(np.abs(cycle_hz / settled_hz - 1) > tolerance)
    if len(outside) == 0:
        return float(ring_edges[0])
    if outside[-1] + 1 >= len(ring_edges) - 1:
        raise SimulationError("the ring never settled after the wake")
    return float(ring_edges[outside[-1] + 1])


def chain_delays(t, waves, threshold):
    """ring output to fb tap, stage by stage, at every tap edge; each stage is shorter than a period"""
    ring = crossings(t, waves["v(ring_out)"], threshold(waves["v(vreg)"]))
    clk = crossings(t, waves["v(clk)"], threshold(waves["v(vclk)"]))
    grid = crossings(t, waves["v(grid)"], threshold(None))
    tap = crossings(t, waves["v(fbtap)"], threshold(None))
    clk = clk[clk > ring[0]]
    grid = grid[grid > clk[0]]
    tap = tap[tap > grid[0]]
    stage_tap = preceding(grid, tap)
    at_grid = tap - stage_tap
    stage_grid = preceding(clk, at_grid)
    at_clk = at_grid - stage_grid
    stage_clk = preceding(ring, at_clk)
    return tap, stage_clk + stage_grid + stage_tap, ring


def divider_delay(sim, n=8, frequency_hz=800e6, periods=2):
    """fb edge after the clk edge that launched it, from a short divider deck at speed; the fb
    flip-flop and its launching path are the same for every N, so the shortest count is run"""
    stop = dividers.RELEASE_S + (periods + 0.5) * n / frequency_hz
    _, waves = dividers.run_dividers(sim, "wake_dividers", {n: frequency_hz}, stop, 1 / (50 * frequency_hz))
    clk, fb = dividers.release_edges(sim, waves, {n: frequency_hz})[n]
    if len(fb) < periods:
        raise SimulationError(f"{len(fb)} fb edges from the divider deck, {periods} expected")
    delays = preceding(clk, fb)
    if np.ptp(delays) > 0.2 / frequency_hz:
        raise SimulationError("the divider delay moves by more than a fifth of a clk period")
    return float(np.mean(delays))


def measure(sim, band, dac_code):
    waves = run(sim, band, dac_code)
    t = waves["time"]
    vdd = sim.corner.vdd

    def threshold(level):
        return vdd / 2 if level is None else level / 2

    ring = crossings(t, waves["v(ring_out)"], waves["v(vreg)"] / 2)
    ring = ring[ring > WAKE_AT_S]
    settled_from, last = last_cycles(ring, STRONG_OFF_S, SETTLED_CYCLES)
    settled_hz = SETTLED_CYCLES / (last - settled_from)
    started = start_delay(ring[ring < STRONG_OFF_S], settled_hz)
    if started > settled_from:
        raise SimulationError(f"the ring settles {started * 1e9:.1f} ns after the wake, too late for the bench")

    # printed here, so that a start past the count still shows its delay when the grid deck refuses it
    print_figures("wake", start_figures(started - WAKE_AT_S))

    # vreg less its running level, from the wake
    period = 1 / settled_hz
    centre, smooth = ring_average(t, waves["v(vreg)"], period, ring[0], STRONG_OFF_S)
    final_vreg = float(np.mean(smooth[centre > settled_from]))
    times = np.arange(0.0, STRONG_OFF_S - WAKE_AT_S, TRAJECTORY_STEP_S)
    excess = np.interp(times + WAKE_AT_S, centre, smooth) - final_vreg

    # ring to tap delay at the end, with the strong leg off
    tap, delays, _ = chain_delays(t, waves, threshold)
    final_delay = final_mean(delays, TAP_CYCLES)
    divider = divider_delay(sim)

    at_once = grid_excursion(waves, WAKE_AT_S, STRONG_OFF_S)
    delayed = delayed_start(sim, band, dac_code, started - WAKE_AT_S, threshold)

    vclk = waves["v(xsector.vclk)"]
    vclk_span = VCLK_CYCLES * period
    vclk_on = float(np.mean(vclk[(t > STRONG_OFF_S - vclk_span) & (t < STRONG_OFF_S)]))
    vclk_off = float(np.mean(vclk[t > STOP_S - vclk_span]))
    return {
        "start_delay_s": started - WAKE_AT_S,
        "vreg_time_s": times,
        "vreg_excess_v": excess,
        "vreg_final_v": final_vreg,
        "latency_s": final_delay + divider,
        "divider_delay_s": divider,
        "chain_delay_s": final_delay,
        "shift_time_s": delayed["shift_time_s"],
        "shift_s": delayed["shift_s"],
        "vclk_step_v": vclk_off - vclk_on,
        "ring_hz": settled_hz,
        "vctrl_v": float(np.mean(waves["v(vctrl)"][t > settled_from])),
        "grid_delayed": delayed,
        "grid_at_once": at_once,
    }
