import numpy as np

from dorac import sector
from dorac.sector_modes import REFERENCE_HZ, mode_of, peak_coil_current, start_levels
from dorac.spice import SimulationError, read_table

REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
STOP_CYCLES = 12
FROM_N = 12
TO_N = 11
STEPS_PER_CYCLE = 20
NAME = "mode_change"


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


def mode_change_deck(sim, times, first_hz, second_hz, levels):
    """the sector bench's deck in the first mode, with en, strong, coil_on and the clock switched on schedule"""
    vdd = sim.corner.vdd
    first, second = mode_of(FROM_N), mode_of(TO_N)
    strong_first, coil_first = sector.MODES[first]
    strong_second, coil_second = sector.MODES[second]
    en = [(0, 0)] + sector.switching(sector.ENABLE_S, 1) + sector.switching(times["stop"], 0)
    en += sector.switching(times["restart"], 1)
    coil_on = [(0, coil_first)] + sector.switching(times["move"], coil_second)
    circuit = sector.sector_deck(sim, first_hz, first, times["end"], 1 / (STEPS_PER_CYCLE * first_hz),
                                 start=levels, en=en, coil_on=coil_on)

    # strong follows POWER, which takes it high on the cycle that stops the buffer
    strong = [(0, strong_first)] + sector.switching(times["stop"], strong_second)
    circuit = replace_source(circuit, "vs_strong", sector.logic_input("strong", "strong", vdd, strong)[0])
    return replace_source(circuit, "vs_clock",
                          clock_source([(0, first_hz), (times["move"], second_hz)], times["end"]))


def run(sim, times, first_hz, second_hz, levels):
    circuit = mode_change_deck(sim, times, first_hz, second_hz, levels)
    control = ["save " + " ".join(sector.PROBES), "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {NAME}.txt " + " ".join(sector.PROBES)]
    sim.run(NAME, circuit, "\n".join(control), includes=("sector.spice",))
    waves = read_table(sim.path(f"{NAME}.txt"))
    missing = [probe for probe in sector.PROBES if probe not in waves]
    if missing:
        raise SimulationError(f"{NAME}: no column for " + ", ".join(missing))
    return waves


def measure(sim):
    vdd = sim.corner.vdd
    first_hz, second_hz = FROM_N * REFERENCE_HZ, TO_N * REFERENCE_HZ
    filter_ = sector.filter_capacitance(sim)
    running = sector.buffer_point(sim, first_hz, mode_of(FROM_N), filter_, start_levels(vdd, mode_of(FROM_N), first_hz))
    times = schedule(first_hz, second_hz)
    waves = run(sim, times, first_hz, second_hz, running["levels"])

    before = sector.window(waves, times["stop"] - sector.WINDOW_CYCLES / first_hz, times["stop"])
    after = sector.window(waves, times["end"] - sector.WINDOW_CYCLES / second_hz, times["end"])
    stopped = sector.window(waves, times["stop"] + 1e-9, times["move"])
    moving = sector.window(waves, times["move"] - 1e-9, times["restart"])
    restarted = sector.window(waves, times["restart"], times["end"])
    grid_after_move = sector.window(waves, times["restart"] - 10e-9, times["restart"])["v(grid)"]

    return {
        "swing_before_pct": 100 * sector.least_swing(before["time"], before["v(grid)"], 1 / first_hz) / vdd,
        "swing_after_pct": 100 * sector.least_swing(after["time"], after["v(grid)"], 1 / second_hz) / vdd,
        "coil_current_running_ma": 1e3 * peak_coil_current(before),
        "coil_current_stopped_ma": 1e3 * peak_coil_current(stopped),
        "coil_current_moving_ma": 1e3 * peak_coil_current(moving),
        "coil_current_restarted_ma": 1e3 * peak_coil_current(restarted),
        "grid_before_restart_v": float(np.max(np.abs(grid_after_move))),
        "stop_ns": 1e9 * (times["move"] - times["stop"]),
        "cpu_s": sim.cpu_seconds,
    }
