import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ("time", "v(grid)", "v(en)", "v(coil_on)", "l.xsector.xcoil1.l1#branch", "l.xsector.xcoil2.l1#branch")


def read(path):
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    missing = [name for name in COLUMNS if name not in names]
    if missing or data.shape[1] != len(names) or len(data) < 100:
        raise SystemExit(f"{path}: not a mode change waveform ({', '.join(missing) or 'too short'})")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def main(argv):
    if len(argv) != 3:
        print("usage: mode_change_plot.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    waves = read(Path(argv[1]) / "spec/sector_mode_change/tt/mode_change.txt")
    t = 1e9 * waves["time"]

    figure, (grid, controls) = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1.4]})
    grid.plot(t, waves["v(grid)"], color="black", linewidth=0.4, label="grid")
    current = 1e3 * (waves["l.xsector.xcoil1.l1#branch"] + waves["l.xsector.xcoil2.l1#branch"])
    coil = grid.twinx()
    coil.plot(t, current, color="tab:red", linewidth=0.4, alpha=0.6)
    coil.set_ylabel("both coils (mA)", color="tab:red")
    grid.set_ylabel("grid (V)")
    grid.set_title("Sector mode change at tt, resonant N = 12 to bypass N = 11 (schematic)", fontsize=10)

    controls.plot(t, waves["v(en)"], label="en")
    controls.plot(t, waves["v(coil_on)"], label="coil_on", linestyle="--")
    controls.set_ylabel("V")
    controls.set_xlabel("time (ns)")
    controls.legend(loc="center right", fontsize=8)
    for axes in (grid, controls):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
