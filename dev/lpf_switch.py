"""Kick of the filter's fast-lock switch on vctrl and vreg, outside sign-off.

usage: .venv/bin/python dev/lpf_switch.py FOLDER CORNER [VCTRL ...]

CORNER is one of signoff/dorac.toml or signoff/sweeps/crossings.toml, and the cells are taken from
build/xschem. The filter, dac, idle pump, bias and regulator are wired as in the core, with a resistor
on vreg in place of the ring. Each run starts from the operating point at the corner's temperature with
vctrl at its level, then fast falls (opening) or rises (closing) through 300 ohm. A control run from the
same point, in which fast stays put, is subtracted.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "dev"))

from dorac import pump  # noqa: E402
from dorac.decks import logic_lines, supply_lines  # noqa: E402
from dorac.spice import Corner, SimulationError, Simulator, read_table  # noqa: E402
from pump_offset import corners, header  # noqa: E402

CELLS = ("cp", "lpf", "dac", "bias", "reg", "vcpf", "vdivf")
VCTRLS = (0.80, 1.05, 1.30)

T_REF_S = 1 / 50e6
EDGE_AT_CYCLES = 2
KICK_CYCLES = 5
CHARGE_CYCLES = 10
STEP_S = 5e-12
GRID_S = 1e-12

FAST_EDGE_S = 100e-12
FAST_SOURCE_OHM = 300
# stands for the ring's mean current at its 800 MHz point
RING_LOAD_OHM = 1.5e3
VCTRL_WIRE_F = 40e-15
DACOUT_WIRE_F = 30e-15
RAIL_MARGIN_V = 0.05


def fast_source(vdd, start, edge_s):
    """fast from start (0 or 1), switched to the other level at edge_s, or held when edge_s is None"""
    first = start * vdd
    if edge_s is None:
        return f"vs_fast s_fast 0 {first:.4f}"
    last = (1 - start) * vdd
    return f"vs_fast s_fast 0 pwl(0 {first:.4f} {edge_s:.4e} {first:.4f} {edge_s + FAST_EDGE_S:.4e} {last:.4f})"


def deck(vdd, vctrl, start, edge_s):
    lines = supply_lines(vdd) + ["vi_reg rail vdd_reg 0"]
    lines += logic_lines(vdd, {"high": 1, "low": 0})
    lines += [
        "xbias high ibias_cp ibias_reg ibias_ls vdd_bias 0 bias",
        "xload_ls ibias_ls ibias_ls 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1",
        # idle pump: enabled, code 0, up and dn low
        "xcp low high low high low low low low high ibias_cp vctrl vdd_cp 0 cp",
        "xlpf vctrl low fast dacout vdd_lpf 0 lpf",
        "xdac low low low low low low low dacout vdd_dac 0 dac",
        "xreg vctrl vreg high ibias_reg vdd_reg 0 reg",
        f"rring vreg 0 {RING_LOAD_OHM:.1f}",
        fast_source(vdd, start, edge_s),
        f"rs_fast s_fast fast {FAST_SOURCE_OHM}",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE_F}",
        f"cw_dacout dacout 0 {DACOUT_WIRE_F}",
        # without uic the operating point holds these nodes and the transient then releases them
        f".ic v(vctrl)={vctrl:.4f} v(xlpf.nc1)={vctrl:.4f} v(xlpf.nfast)={vctrl:.4f}",
        pump.TRAN_OPTIONS,
    ]
    return "\n".join(lines)


def run(sim, name, vctrl, start, edge_s, stop_s):
    control = [f"tran {STEP_S:.3e} {stop_s:.6e} 0 {STEP_S:.3e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(vctrl) v(xlpf.nc1) v(vreg) v(vdd_cp) v(ibias_reg)"]
    sim.run(name, deck(sim.corner.vdd, vctrl, start, edge_s), "\n".join(control))
    waves = read_table(sim.path(f"{name}.txt"))
    if np.max(waves["v(vdd_cp)"]) > sim.corner.vdd + RAIL_MARGIN_V:
        raise SimulationError(f"{name}: the pump's rail sits above the supply, a false operating point")
    return waves


def kick(sim, vctrl, start, filters):
    edge_s = EDGE_AT_CYCLES * T_REF_S
    stop_s = edge_s + CHARGE_CYCLES * T_REF_S
    label = "open" if start else "close"
    tag = f"{label}_{vctrl * 1e3:.0f}mv"
    moved = run(sim, f"lpf_{tag}", vctrl, start, edge_s, stop_s)
    held = run(sim, f"lpf_{tag}_held", vctrl, start, None, stop_s)

    grid = np.arange(edge_s, stop_s, GRID_S)
    kick_end = edge_s + KICK_CYCLES * T_REF_S

    def delta(node):
        return (np.interp(grid, moved["time"], moved[node]) - np.interp(grid, held["time"], held[node]))

    window = grid < kick_end
    figures = {}
    for node, key in (("v(vctrl)", "vctrl"), ("v(vreg)", "vreg")):
        step = delta(node)
        figures[f"{key}_peak_mv"] = 1e3 * step[window][np.argmax(np.abs(step[window]))]
        figures[f"{key}_area_mvns"] = 1e12 * float(np.sum(step[window]) * GRID_S)
    charge = filters["c1_f"] * delta("v(xlpf.nc1)")[-1] + filters["c2_f"] * delta("v(vctrl)")[-1]
    figures["charge_left_fc"] = charge * 1e15

    # the control run's own drift over the window shows the bias and regulator settled
    inside = (held["time"] >= edge_s) & (held["time"] <= kick_end)
    figures["held_vreg_drift_mv"] = 1e3 * float(np.ptp(held["v(vreg)"][inside]))
    figures["vreg_v"] = float(held["v(vreg)"][inside][0])
    return tag, figures


def main(argv):
    if len(argv) < 3:
        print(__doc__)
        return 2
    folder, name = Path(argv[1]).resolve(), argv[2]
    vctrls = [float(word) for word in argv[3:]] or VCTRLS
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / f"build/xschem/{cell}.spice").read_text() for cell in CELLS))
    corner = corners()[name]
    sim = Simulator(folder, header(corner, folder), netlist,
                    Corner(name, corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                           corner.get("cap", "typ")))
    filters = pump.filter_values(sim)

    print(f"corner {name}")
    for vctrl in vctrls:
        for start in (1, 0):
            tag, figures = kick(sim, vctrl, start, filters)
            print(tag + " " + " ".join(f"{key}={value:.4g}" for key, value in figures.items()), flush=True)
    print(f"cpu_s = {sim.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
