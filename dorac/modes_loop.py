import os
import sys

from dorac import characterise, loop
from dorac.spice import SimulationError, print_figures

N_RANGE = range(8, 17)
N_VARIABLE = "SIGNOFF_N"


def n_values(text):
    """the N of one run; several N joined by + share the run's block measurements"""
    if text is None or not text.strip():
        raise SimulationError(f"{N_VARIABLE} is unset: give the bench --at n=N")
    values = []
    for part in text.split("+"):
        try:
            number = float(part)
        except ValueError:
            raise SimulationError(f"{N_VARIABLE}={text!r} is not a list of integers joined by +") from None
        if number != int(number) or int(number) not in N_RANGE:
            raise SimulationError(f"N = {part.strip()} lies outside {N_RANGE.start} to {N_RANGE.stop - 1}")
        if int(number) in values:
            raise SimulationError(f"N = {int(number)} is given twice")
        values.append(int(number))
    return values


def at_n(sim, parameters, currents, n):
    _, presets = characterise.choose(parameters, n, currents)
    levels = loop.code_levels(presets, n)

    start = sim.cpu_seconds
    fit = loop.ring_fit(sim, presets["band"], presets["vctrl_v"], n)
    fitted = sim.cpu_seconds

    state, locked = loop.lead_in(sim, presets, loop.locked_start(sim, presets, fit, n), fit, n)
    locked_at = sim.cpu_seconds

    ripple = loop.rippled(sim, presets, state, locked, n=n)
    end = sim.cpu_seconds

    return {
        "coil_on": levels["coil_on"],
        "strong": levels["strong"],
        "preset_band": presets["band"],
        "preset_dac_code": presets["dac_code"],
        "preset_icp_code": presets["icp_code"],
        "fit_residual_pct": 100 * fit["residual"],
        "start_frequency_error_ppm": (locked["grid_hz"] / (n * loop.F_REF_HZ) - 1) * 1e6,
        "latency_ps": locked["latency_s"] * 1e12,
        **ripple,
        "pll_current_ma": locked["pll_current_ma"],
        "power_mw": locked["power_mw"],
        "sector_buffer_current_ma": locked["sector_buffer_current_ma"],
        "power_with_sector_buffer_mw": locked["power_with_sector_buffer_mw"],
        "fit_cpu_s": fitted - start,
        "lead_in_cpu_s": locked_at - fitted,
        "ripple_cpu_s": end - locked_at,
        "cpu_s": end - start,
    }


def measure(sim):
    values = n_values(os.environ.get(N_VARIABLE))
    parameters, currents = characterise.parameters(sim, wake_deck=False)
    print_figures("modes_loop", {"blocks_cpu_s": sim.cpu_seconds})

    # each N is printed as it ends, so the command log keeps its figures when a later N fails
    failed = []
    for n in values:
        try:
            figures = at_n(sim, parameters, currents, n)
        except SimulationError as error:
            print(f"N={n} failed: {error}")
            failed.append(n)
            continue
        print_figures("modes_loop", {f"n{n}_{name}": value for name, value in figures.items()})
        sys.stdout.flush()

    if failed:
        print(f"cpu_s = {sim.cpu_seconds:.6g}")
        raise SimulationError("no figures at N = " + ", ".join(map(str, failed)))
    return {"cpu_s": sim.cpu_seconds}
