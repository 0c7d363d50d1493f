import numpy as np

from dorac import characterise, model, pump, wake


def presets(sim):
    """band and DAC code of the wake's N from the corner's own tuning table and DAC levels, and the
    largest vreg movement in V across the table's read windows"""
    levels = pump.dac_levels(sim, list(range(model.DAC_CODES)))
    tau = characterise.settling_tau(sim, 0, characterise.TUNING_VCTRLS[1])
    table, movement = characterise.tuning(sim, tau)
    p = model.LoopParameters(tuning_vctrl_v=np.array(characterise.TUNING_VCTRLS), tuning_hz=table,
                             dac_levels_v=tuple(float(v) for v in levels), n=characterise.WAKE_N)
    band, dac_code, _ = model.calibrate(p)
    return band, dac_code, movement


def measure(sim):
    band, dac_code, movement = presets(sim)
    woke = wake.measure(sim, band, dac_code)
    return [("band", band), ("dac_code", dac_code), ("tuning_vreg_movement_mv", 1e3 * movement),
            ("wake_vreg_v", woke["vreg_final_v"]), ("wake_ring_mhz", woke["ring_hz"] / 1e6)] \
        + characterise.grid_figures(woke) + [("cpu_s", sim.cpu_seconds)]
