"""Static offset of the PFD and pump from the pump bench's lock runs alone, outside sign-off.

usage: .venv/bin/python dev/pump_offset.py FOLDER CORNER [CODE [VCTRL]] [logic-fb] [bare-rail]

CORNER is one of signoff/dorac.toml or signoff/sweeps/crossings.toml. The cells, the ring's
schematic among them, are taken from build/xschem. By default fb is driven and the PFD's rail
loaded as in the core (pump.fb_lines, pump.divider_rail_load); logic-fb drives fb from the same kit
inverter as ref, and bare-rail leaves the dividers' current off the PFD's rail. Prints the charge at
-10, 0 and +10 ps and the offset.
"""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorac import pump  # noqa: E402
from dorac.decks import clock_lines  # noqa: E402
from dorac.spice import Corner, Simulator  # noqa: E402

CELLS = ("pfd", "cp", "lpf", "dac", "bias", "reg", "ring", "vcpf", "vdivf", "div23", "divm")
KIT = "/opt/pdk/sky130A/libs.tech/combined"
OFFSETS_PS = (-10, 0, 10)


def corners():
    found = {}
    for name in ("signoff/dorac.limits.toml", "signoff/sweeps/crossings.toml"):
        for corner in tomllib.loads((ROOT / name).read_text()).get("corner", []):
            found[corner["name"]] = corner
    return found


def header(corner, folder):
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    nominal = {"typ": "nom"}
    rescap = "res_typical__cap_typical" if res == "typ" else f"res_{res}__cap_{cap}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{nominal.get(res, res)}.spice",
             f".include {KIT}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv):
    words = [word for word in argv[1:] if word not in ("logic-fb", "bare-rail")]
    folder, name = Path(words[0]).resolve(), words[1]
    code = int(words[2]) if len(words) > 2 else pump.ICP_CODE
    vctrl = float(words[3]) if len(words) > 3 else pump.CURRENT_VCTRL
    if "logic-fb" in argv:
        pump.fb_lines = lambda rises, stop, vdd: clock_lines("fb", rises, stop, vdd)
    if "bare-rail" in argv:
        pump.divider_rail_load = lambda sim: 1e-15

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / f"build/xschem/{cell}.spice").read_text() for cell in CELLS))
    corner = corners()[name]
    sim = Simulator(folder, header(corner, folder), netlist,
                    Corner(name, corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                           corner.get("cap", "typ")))

    filters = pump.filter_values(sim)
    currents = pump.leakage(sim, vctrl, code)
    in_runs = currents["cp"] + currents["lpf"]
    charges = []
    for offset in OFFSETS_PS:
        _, charge = pump._run_locked(sim, vctrl, offset * 1e-12, f"lock_{offset:+d}ps", filters, code)
        charges.append(charge - in_runs * pump.T_REF_S)
    leakage = sum(currents.values()) - currents["dac"]
    offset = pump.static_offset([x * 1e-12 for x in OFFSETS_PS], charges, leakage)
    print(f"corner {name}, pump code {code}, vctrl {vctrl:.3f} V")
    for point, charge in zip(OFFSETS_PS, charges):
        print(f"charge_{point:+d}ps_fc = {charge * 1e15:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"cpu_s = {sim.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
