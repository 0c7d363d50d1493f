"""Whole-loop development runs outside sign-off, with chosen blocks behavioural.

usage: .venv/bin/python dev/loop_dev.py FOLDER BAND DAC_CODE ICP_CODE [BLOCK ...]
BLOCK names a cell (or sector) to take from dev/behavioural.spice; every other cell is
taken from build/xschem as transistors. Presets are given by hand for the tt corner.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorac import loop  # noqa: E402
from dorac.spice import Corner, Simulator  # noqa: E402

CELLS = ("pfd", "cp", "lpf", "dac", "bias", "reg", "ring", "ls", "vclkf", "sbuf", "coilsw", "div23", "divm")


def behavioural(names):
    text = (ROOT / "dev/behavioural.spice").read_text()
    bodies = {m.group(1): m.group(0) for m in re.finditer(r"^\.subckt (\w+).*?^\.ends \1\n", text, re.M | re.S)}
    return "".join(bodies[name] for name in names if name in bodies)


def main(argv):
    folder = Path(argv[1])
    band, dac_code, icp_code = (int(value) for value in argv[2:5])
    swapped = set(argv[5:])
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".param vdd=1.8\n.temp 27\n")
    parts = [behavioural(sorted(name for name in swapped))]
    for cell in CELLS:
        if cell not in swapped:
            parts.append((ROOT / f"build/xschem/{cell}.spice").read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    includes = ["pll_core.spice", "dorac.spice"]
    if "sector" not in swapped:
        includes.append("sector.spice")
    sim = Simulator(folder, header, netlist, Corner("tt", "tt", 1.8, 27))
    presets = {"band": band, "vctrl_v": float("nan"), "dac_code": dac_code, "icp_code": icp_code}
    figures = loop.whole_loop(sim, presets=presets, includes=tuple(includes))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
