"""Ring frequency against the high level of the band bits, outside sign-off.

usage: .venv/bin/python dev/band_level.py FOLDER CORNER BAND VREG
FOLDER is the --out folder of `signoff sim signoff/ring.toml ring --corner CORNER`, whose
header and extracted ring are reused. vreg is held by an ideal source, and the band bits
come from a kit buffer on a rail of their own at vdd and at vdd + 50 mV.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dorac.measure import frequency  # noqa: E402
from dorac.ring import bits  # noqa: E402
from dorac.spice import Corner, Simulator, SimulationError, read_table  # noqa: E402

RAISE_V = 0.05
START_S = 1e-9
EDGE_S = 50e-12
SETTLE_S = 12e-9
READ_S = 24e-9
STEP_S = 10e-12


def supply(folder):
    match = re.search(r"^vdd vdd 0 (\S+)", (folder / "band0.cir").read_text(), re.M)
    if not match:
        raise SimulationError(f"no vdd line in {folder / 'band0.cir'}")
    return float(match.group(1))


def circuit(vdd, bits_v, vreg, band):
    band_nets = " ".join("bit_high" if level else "bit_low" for level in bits(band, 3))
    return "\n".join([
        f"vdd vdd 0 {vdd:.4f}",
        f"vbits vbits 0 {bits_v:.4f}",
        f"vreg vreg 0 {vreg:.4f}",
        f"vs_high s_high 0 {bits_v:.4f}",
        "xs_high s_high 0 0 vbits vbits bit_high sky130_fd_sc_hd__buf_2",
        "vs_low s_low 0 0",
        "xs_low s_low 0 0 vbits vbits bit_low sky130_fd_sc_hd__buf_2",
        f"vs_start s_start 0 pwl(0 0 {START_S:.4e} 0 {START_S + EDGE_S:.4e} {vdd:.4f})",
        "xs_start s_start 0 0 vdd vdd logic_start sky130_fd_sc_hd__buf_2",
        f".include {ROOT / 'build/xschem/ls.spice'}",
        f".include {ROOT / 'build/xschem/vclkf.spice'}",
        f"xring vreg {band_nets} logic_start ring_out 0 ring",
        "xvclkf vdd vclk 0 vclkf",
        "xls ring_out logic_start ls_out vreg vclk 0 ls",
        ".options method=trap",
    ])


def run(sim, vdd, bits_v, vreg, band, name):
    stop = START_S + SETTLE_S + READ_S
    data = sim.path(f"{name}.txt")
    control = f"""
tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ring_out)
"""
    sim.run(name, circuit(vdd, bits_v, vreg, band), control)
    table = read_table(data)
    keep = table["time"] >= stop - READ_S
    if np.count_nonzero(keep) < 1000:
        raise SimulationError("read window holds too few samples")
    return frequency(table["time"][keep], table["v(ring_out)"][keep], vreg / 2)


def main(argv):
    if len(argv) != 5:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    out, corner, band, vreg = Path(argv[1]).resolve(), argv[2], int(argv[3]), float(argv[4])
    folder = out / "spec/ring" / corner
    for name in ("header.spice", "cells.spice", "band0.cir"):
        if not (folder / name).is_file():
            raise SimulationError(f"missing {folder / name}")
    vdd = supply(folder)
    sim = Simulator(out / "band_level", folder / "header.spice", folder / "cells.spice", Corner(corner, corner, vdd, 27))

    nominal = run(sim, vdd, vdd, vreg, band, "nominal")
    raised = run(sim, vdd, vdd + RAISE_V, vreg, band, "raised")
    change = 100 * (raised - nominal) / nominal
    print(f"corner {corner} band {band} vreg {vreg:.3f} V")
    print(f"nominal_mhz = {nominal / 1e6:.3f}")
    print(f"raised_mhz = {raised / 1e6:.3f}")
    print(f"change_percent = {change:.4f}")
    print(f"cpu_seconds = {sim.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
