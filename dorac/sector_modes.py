import os

import numpy as np

from dorac import sector
from dorac.measure import duty, frequency
from dorac.spice import SimulationError, read_table

REFERENCE_HZ = 50e6
RESONANT_N = range(12, 17)
BYPASS_N = range(8, 12)


class RunNames:
    """the simulator, keeping the name of every deck run through it"""

    def __init__(self, sim):
        self.sim = sim
        self.names = []

    def __getattr__(self, key):
        return getattr(self.sim, key)

    def run(self, name, *args, **options):
        self.names.append(name)
        return self.sim.run(name, *args, **options)


def mode_of(n):
    if n in RESONANT_N:
        return "resonant"
    if n in BYPASS_N:
        return "bypass"
    raise ValueError(f"N = {n} is outside 8 to 16")


def divide_ratio(environment=os.environ):
    text = environment.get("SIGNOFF_N")
    if not text:
        raise SimulationError("SIGNOFF_N is unset; run the bench with --at n=8,9,...")
    try:
        value = float(text)
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_N = {text!r} is not a number") from error
    if not value.is_integer():
        raise SimulationError(f"SIGNOFF_N = {text} is not an integer")
    return int(value)


def start_levels(vdd, mode, grid_hz):
    """first guess of the loaded filter levels, scaled from the sector bench's resonant drop at 700 MHz"""
    drop = sector.RESONANT_DROP_V * grid_hz / 700e6
    if mode == "bypass":
        drop *= sector.BYPASS_DROP_RATIO
    return {"xsector.vclk": vdd - drop, "vclk_ls": vdd, "xsector.mid": vdd / 2, "ring_out": sector.VREG / 2}


def peak_coil_current(waves):
    return float(max(np.max(np.abs(waves[f"l.xsector.xcoil{k}.l1#branch"])) for k in sector.COILS))


def running_point(sim, n):
    """buffer points at N x 50 MHz in the mode that N selects: the swing is the worst over coil Q 10 to 12, and
    the other figures come from the Q 11 window"""
    mode = mode_of(n)
    grid_hz = n * REFERENCE_HZ
    vdd = sim.corner.vdd
    recorder = RunNames(sim)
    filter_ = sector.filter_capacitance(recorder)
    nominal = sector.buffer_point(recorder, grid_hz, mode, filter_, start_levels(vdd, mode, grid_hz))
    nominal_run = recorder.names[-1]
    swings = [nominal["swing"]]
    for q in sector.COIL_Q:
        if q != sector.NOMINAL_Q:
            swings.append(sector.buffer_point(recorder, grid_hz, mode, filter_, nominal["levels"], q)["swing"])

    # the window that buffer_point measured, from its last Q 11 run
    span = sector.WINDOW_CYCLES / grid_hz
    stop = sector.ENABLE_S + sector.SETTLE_S + span
    tail = sector.window(read_table(sim.path(f"{nominal_run}.txt")), stop - span, stop)
    t, grid, rail = tail["time"], tail["v(grid)"], tail["v(rail)"]

    return {
        "n": n,
        "resonant": int(mode == "resonant"),
        "grid_mhz": frequency(t, grid, rail / 2) / 1e6,
        "swing_pct": 100 * min(swings),
        "duty_pct": 100 * duty(t, grid, rail / 2),
        "sbuf_current_ma": 1e3 * nominal["current"],
        "coil_current_peak_ma": 1e3 * peak_coil_current(tail),
        "coil_power_mw": 1e3 * nominal["coil_power"],
        "vclkf_drop_mv": 1e3 * nominal["drop"],
        "runs": len(recorder.names) - 1,
    }


def measure(sim):
    figures = running_point(sim, divide_ratio())
    figures["cpu_s"] = sim.cpu_seconds
    return figures
