from dorac import sector
from dorac.sector_modes import REFERENCE_HZ, mode_of, peak_coil_current, start_levels
from dorac.spice import SimulationError, read_table

REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
STOP_CYCLES = 12
CHANGES = {"to_bypass": (12, 11), "to_resonant": (11, 12)}
STEPS_PER_CYCLE = 20


def clock_source(edges_hz, stop):
    """pwl clock on s_clock at sector.VREG with 50 ps edges; each (start, frequency) holds from the first whole
    cycle at or after its start to the next"""
    points = []
    bounds = [start for start, _ in edges_hz[1:]] + [stop]
    t = 0.0
    for (_, frequency), end in zip(edges_hz, bounds):
        period = 1 / frequency
        high = period / 2 - sector.EDGE_S
        while t < end:
            points += [(t, 0), (t + sector.EDGE_S, sector.VREG), (t + sector.EDGE_S + high, sector.VREG),
                       (t + 2 * sector.EDGE_S + high, 0)]
            t += period
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"vs_clock s_clock 0 pwl({text})"


def schedule(first_hz, second_hz):
    """edge times of the mode change as rtl/dorac_ctrl.sv makes them, from the buffer start"""
    stop_at = sector.ENABLE_S + sector.SETTLE_S + sector.WINDOW_CYCLES / first_hz
    move_at = stop_at + STOP_CYCLES * REFERENCE_PERIOD_S
    restart_at = move_at + STOP_CYCLES * REFERENCE_PERIOD_S
    end = restart_at + sector.SETTLE_S + sector.WINDOW_CYCLES / second_hz
    return {"stop": stop_at, "move": move_at, "restart": restart_at, "end": end}


def replace_source(circuit, name, line):
    """the deck with the one source line of name replaced"""
    lines = circuit.splitlines()
    found = [k for k, text in enumerate(lines) if text.startswith(f"{name} ")]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} lines for source {name} in the sector deck")
    lines[found[0]] = line
    return "\n".join(lines)


def mode_change_deck(sim, times, from_n, to_n, levels):
    """the sector bench's deck in the first mode, with en, strong, coil_on and the clock switched on schedule"""
    vdd = sim.corner.vdd
    first_hz, second_hz = from_n * REFERENCE_HZ, to_n * REFERENCE_HZ
    strong_first, coil_first = sector.MODES[mode_of(from_n)]
    coil_second = sector.MODES[mode_of(to_n)][1]
    en = [(0, 0)] + sector.switching(sector.ENABLE_S, 1) + sector.switching(times["stop"], 0)
    en += sector.switching(times["restart"], 1)
    coil_on = [(0, coil_first)] + sector.switching(times["move"], coil_second)
    circuit = sector.sector_deck(sim, first_hz, mode_of(from_n), times["end"], 1 / (STEPS_PER_CYCLE * first_hz),
                                 start=levels, en=en, coil_on=coil_on)

    # POWER holds strong high from the stop until CLOSE, in either mode
    strong = [(0, strong_first)] + (sector.switching(times["stop"], 1) if not strong_first else [])
    circuit = replace_source(circuit, "vs_strong", sector.logic_input("strong", "strong", vdd, strong)[0])
    return replace_source(circuit, "vs_clock",
                          clock_source([(0, first_hz), (times["move"], second_hz)], times["end"]))


def run(sim, name, times, from_n, to_n, levels):
    circuit = mode_change_deck(sim, times, from_n, to_n, levels)
    control = ["save " + " ".join(sector.PROBES), "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt " + " ".join(sector.PROBES)]
    sim.run(name, circuit, "\n".join(control), includes=("sector.spice",))
    waves = read_table(sim.path(f"{name}.txt"))
    missing = [probe for probe in sector.PROBES if probe not in waves]
    if missing:
        raise SimulationError(f"{name}: no column for " + ", ".join(missing))
    return waves


def change(sim, name, filter_, from_n, to_n):
    """one mode change from a settled running point at from_n: swings either side and coil currents throughout"""
    vdd = sim.corner.vdd
    first_hz, second_hz = from_n * REFERENCE_HZ, to_n * REFERENCE_HZ
    mode = mode_of(from_n)
    running = sector.buffer_point(sim, first_hz, mode, filter_, start_levels(vdd, mode, first_hz))
    times = schedule(first_hz, second_hz)
    waves = run(sim, name, times, from_n, to_n, running["levels"])

    before = sector.window(waves, times["stop"] - sector.WINDOW_CYCLES / first_hz, times["stop"])
    after = sector.window(waves, times["end"] - sector.WINDOW_CYCLES / second_hz, times["end"])
    stopped = sector.window(waves, times["stop"] + 1e-9, times["move"])
    moving = sector.window(waves, times["move"] - 1e-9, times["restart"])
    restarted = sector.window(waves, times["restart"], times["end"])
    waiting = sector.window(waves, times["restart"] - 10e-9, times["restart"])

    return {
        "swing_before_pct": 100 * sector.least_swing(before["time"], before["v(grid)"], 1 / first_hz) / vdd,
        "swing_after_pct": 100 * sector.least_swing(after["time"], after["v(grid)"], 1 / second_hz) / vdd,
        "coil_current_running_ma": 1e3 * peak_coil_current(before),
        "coil_current_stopped_ma": 1e3 * peak_coil_current(stopped),
        "coil_current_moving_ma": 1e3 * peak_coil_current(moving),
        "coil_current_restarted_ma": 1e3 * peak_coil_current(restarted),
        "grid_before_restart_v": sector.average(waiting["time"], waiting["v(grid)"]),
        "stop_ns": 1e9 * (times["move"] - times["stop"]),
    }


def measure(sim):
    filter_ = sector.filter_capacitance(sim)
    figures = {}
    for name, (from_n, to_n) in CHANGES.items():
        for key, value in change(sim, name, filter_, from_n, to_n).items():
            figures[f"{name}_{key}"] = value
    figures["cpu_s"] = sim.cpu_seconds
    return figures
