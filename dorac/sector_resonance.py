import numpy as np

from dorac import sector
from dorac.spice import SimulationError, read_table

START_HZ = 10e6
STOP_HZ = 3e9
POINTS_PER_DECADE = 200
OPEN_READ_HZ = (400e6, 550e6)


def _spectrum(f, z):
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape:
        raise ValueError(f"frequency and impedance differ in shape: {f.shape} and {z.shape}")
    if len(f) < 5:
        raise ValueError(f"{len(f)} frequency points, at least 5 needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise ValueError("frequency or impedance holds non-finite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    return f, z


def _half_power(log_f, magnitude, index, level, step):
    """log frequency where magnitude crosses level, walking from index in direction step; None where it turns back
    first or the sweep ends"""
    rising = level > magnitude[index]
    k = index
    while 0 <= k + step < len(magnitude):
        after = k + step
        if (magnitude[after] > magnitude[k]) != rising and magnitude[after] != magnitude[k]:
            return None
        if (magnitude[k] - level) * (magnitude[after] - level) <= 0:
            share = (level - magnitude[k]) / (magnitude[after] - magnitude[k])
            return log_f[k] + share * (log_f[after] - log_f[k])
        k = after
    return None


def resonances(f, z):
    """interior extrema of |z| with a half-power point on either side: a peak is a parallel resonance, a dip a
    series one

    The frequency comes from a parabola through the three points around the extremum in log f, the impedance
    is |z| there, and Q is the centre frequency over the width between the half-power points (|z| below a peak
    or above a dip by a factor of sqrt 2). An extremum too shallow to reach either half-power point before
    |z| turns back is left out.
    """
    f, z = _spectrum(f, z)
    magnitude = np.abs(z)
    log_f = np.log(f)
    found = []
    for k in range(1, len(f) - 1):
        peak = magnitude[k] > magnitude[k - 1] and magnitude[k] >= magnitude[k + 1]
        dip = magnitude[k] < magnitude[k - 1] and magnitude[k] <= magnitude[k + 1]
        if not (peak or dip):
            continue

        # vertex of the parabola through the three points
        a, b, _ = np.polyfit(log_f[k - 1:k + 2], magnitude[k - 1:k + 2], 2)
        centre = -b / (2 * a) if a else log_f[k]
        centre = float(np.clip(centre, log_f[k - 1], log_f[k + 1]))
        level = magnitude[k] / np.sqrt(2) if peak else magnitude[k] * np.sqrt(2)
        low = _half_power(log_f, magnitude, k, level, -1)
        high = _half_power(log_f, magnitude, k, level, 1)
        if low is None or high is None:
            continue
        found.append({"kind": "parallel" if peak else "series", "frequency": float(np.exp(centre)),
                      "impedance": float(np.interp(centre, log_f, magnitude)),
                      "q": float(np.exp(centre) / (np.exp(high) - np.exp(low)))})
    return found


def one_of(found, kind, low, high):
    """the single resonance of a kind between low and high Hz"""
    inside = [r for r in found if r["kind"] == kind and low <= r["frequency"] <= high]
    if len(inside) != 1:
        raise SimulationError(f"{len(inside)} {kind} resonances between {low / 1e6:.0f} and {high / 1e6:.0f} MHz")
    return inside[0]


def shunt_at(f, z, frequency):
    """capacitance and parallel resistance of the admittance 1/z at one frequency, interpolated in log f"""
    f, z = _spectrum(f, z)
    if not f[0] <= frequency <= f[-1]:
        raise ValueError(f"{frequency / 1e6:.0f} MHz lies outside the sweep")
    y = 1 / z
    conductance = np.interp(np.log(frequency), np.log(f), y.real)
    susceptance = np.interp(np.log(frequency), np.log(f), y.imag)
    return float(susceptance / (2 * np.pi * frequency)), float(1 / conductance)


def grid_impedance(sim, coil_on):
    """small-signal impedance of the grid with the buffer stopped, from a 1 A ac current into it"""
    vdd = sim.corner.vdd
    lines = [f"vrail rail 0 {vdd:.4f}", f"vlogic logic 0 {vdd:.4f}"]
    lines += [f"vi_{pin} rail vdd_{pin} 0" for pin in sector.SUPPLIES if pin != "ls"]
    lines += sector.logic_input("clock", "clk", vdd, 0)
    lines += sector.logic_input("en", "en", vdd, 0)
    lines += sector.logic_input("strong", "strong", vdd, 0)
    lines += sector.logic_input("coil_on", "coil_on", vdd, coil_on)
    lines += [f"xsector clk strong en coil_on grid fbtap vdd_sbuf vdd_vclkf vdd_coilsw vdd_local vdd_tap 0 sector "
              f"coil_r={sector.coil_resistance(sector.NOMINAL_Q):.5f}",
              "xl_tap fbtap 0 0 logic logic open_tap sky130_fd_sc_hd__inv_2",
              "cw_tap fbtap 0 15f",
              "iac 0 grid dc 0 ac 1",
              f".ac dec {POINTS_PER_DECADE} {START_HZ:.4e} {STOP_HZ:.4e}"]
    name = f"grid_ac_coil{coil_on}"
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt real(v(grid)) imag(v(grid))"]
    sim.run(name, "\n".join(lines), "\n".join(control), includes=("sector.spice",))
    table = read_table(sim.path(f"{name}.txt"))
    return table["frequency"], table["real(v(grid))"] + 1j * table["imag(v(grid))"]


def measure(sim):
    f, z = grid_impedance(sim, 1)
    found = resonances(f, z)
    clock = one_of(found, "parallel", 300e6, 1.2e9)
    decoupling = one_of(found, "series", 60e6, 300e6)
    figures = {
        "clock_resonance_mhz": clock["frequency"] / 1e6,
        "clock_impedance_ohm": clock["impedance"],
        "clock_q": clock["q"],
        "decoupling_resonance_mhz": decoupling["frequency"] / 1e6,
        "decoupling_impedance_ohm": decoupling["impedance"],
        "decoupling_q": decoupling["q"],
    }

    # switches open, so the grid hold is on as in standby
    f, z = grid_impedance(sim, 0)
    figures["open_resonances"] = len(resonances(f, z))
    for frequency in OPEN_READ_HZ:
        capacitance, resistance = shunt_at(f, z, frequency)
        figures[f"open_capacitance_{frequency / 1e6:.0f}_pf"] = 1e12 * capacitance
        figures[f"open_resistance_{frequency / 1e6:.0f}_ohm"] = resistance
    figures["cpu_s"] = sim.cpu_seconds
    return figures
