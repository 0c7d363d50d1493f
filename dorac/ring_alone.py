import numpy as np

from dorac.measure import frequency
from dorac.ring import BANDS, EDGE_S, RING_OUT_WIRE_F, bits, logic_input
from dorac.spice import ROOT, SimulationError, read_table

# vreg at vctrl 1.30 V in band 0, the top of the regulator's output window, as the ring bench of
# signoff/dorac.toml prints it (vreg_top_v) on the extracted ring at each corner
VREG_TOP_V = {"tt": 1.542, "ss": 1.527, "ff": 1.545}

START_S = 1e-9
SETTLE_S = 12e-9
READ_S = 12e-9
STEPS_PER_PERIOD = 50
FASTEST_HZ = 2.5e9
LOAD_F = 30e-15


def vreg_top(corner):
    if corner not in VREG_TOP_V:
        raise SimulationError(f"no vreg stated for corner {corner}")
    return VREG_TOP_V[corner]


def circuit(sim, vreg, band=0):
    vdd = sim.corner.vdd
    levels = {0: "logic_low", 1: "logic_high"}
    band_nets = " ".join(levels[level] for level in bits(band, 3))
    lines = [f"vdd vdd 0 {vdd:.4f}", f"vreg vreg 0 {vreg:.4f}"]
    lines += logic_input("low", "logic_low", vdd, level=0)
    lines += logic_input("high", "logic_high", vdd, level=1)
    lines += logic_input("start", "logic_start", vdd, switch_at=START_S)
    lines += [
        f".include {ROOT / 'build/xschem/ls.spice'}",
        f".include {ROOT / 'build/xschem/vclkf.spice'}",
        f"xring vreg {band_nets} logic_start ring_out 0 ring",
        "xvclkf vdd vclk 0 vclkf",
        "xls ring_out logic_start ls_out vreg vclk 0 ls",
        "xload ls_out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_4",
        f"cw_ring ring_out 0 {RING_OUT_WIRE_F:.3e}",
        f"cl_load load_out 0 {LOAD_F:.3e}",
        ".options method=trap",
    ]
    return "\n".join(lines)


def band_frequency(sim, band, fastest_hz=FASTEST_HZ):
    """frequency in Hz of one band with vreg held at the top of its window"""
    vreg = vreg_top(sim.corner.name)
    stop = START_S + EDGE_S + SETTLE_S + READ_S
    step = 1 / (STEPS_PER_PERIOD * fastest_hz)
    name = f"band{band}"
    data = sim.path(f"{name}.txt")
    control = f"""
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ring_out) v(ls_out)
"""
    sim.run(name, circuit(sim, vreg, band), control)
    table = read_table(data)
    t = table["time"]
    keep = t >= stop - READ_S
    if np.count_nonzero(keep) < 100:
        raise SimulationError("read window holds too few samples")
    ring_hz = frequency(t[keep], table["v(ring_out)"][keep], vreg / 2)
    shifted_hz = frequency(t[keep], table["v(ls_out)"][keep], sim.corner.vdd / 2)
    if abs(shifted_hz - ring_hz) > 0.01 * ring_hz:
        raise SimulationError(f"level shifter runs at {shifted_hz:.4e} Hz against the ring's {ring_hz:.4e} Hz")
    return ring_hz


def order_errors(frequencies):
    """successive band codes that do not run slower than the code before"""
    if len(frequencies) < 2:
        raise SimulationError("band order needs at least two bands")
    return sum(1 for before, after in zip(frequencies, frequencies[1:]) if after >= before)


def measure(sim):
    frequencies = []
    fastest = FASTEST_HZ
    for band in range(BANDS):
        frequencies.append(band_frequency(sim, band, fastest))
        fastest = 1.2 * max(frequencies)
    for band, hz in enumerate(frequencies):
        print(f"band {band} MHz {hz / 1e6:7.1f}")
    return {
        "fmax_mhz": frequencies[0] / 1e6,
        "band_order_errors": order_errors(frequencies),
        "vreg_v": vreg_top(sim.corner.name),
        "cpu_seconds": sim.cpu_seconds,
    }
