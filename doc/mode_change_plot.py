import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ("time", "v(grid)", "v(en)", "v(coil_on)", "l.xsector.xcoil1.l1#branch", "l.xsector.xcoil2.l1#branch")
RUNS = (("to_bypass", "resonant N = 12 to bypass N = 11"), ("to_resonant", "bypass N = 11 to resonant N = 12"))


def read(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing")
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
    folder = Path(argv[1]) / "spec/sector_mode_change/tt"
    figure, axes = plt.subplots(2, 2, figsize=(9, 4.4), dpi=100, sharex="col",
                                gridspec_kw={"height_ratios": [3, 1.4]})

    for column, (name, title) in enumerate(RUNS):
        waves = read(folder / f"{name}.txt")
        t = 1e9 * waves["time"]
        grid, controls = axes[0, column], axes[1, column]
        grid.plot(t, waves["v(grid)"], color="black", linewidth=0.4)
        current = 1e3 * (waves["l.xsector.xcoil1.l1#branch"] + waves["l.xsector.xcoil2.l1#branch"])
        coil = grid.twinx()
        coil.plot(t, current, color="tab:red", linewidth=0.4, alpha=0.6)
        coil.set_ylim(-80, 80)
        grid.set_ylim(-0.6, 2.4)
        grid.set_title(title, fontsize=9)
        controls.plot(t, waves["v(en)"], label="en")
        controls.plot(t, waves["v(coil_on)"], label="coil_on", linestyle="--")
        controls.set_xlabel("time (ns)")
        if column == 0:
            grid.set_ylabel("grid (V)")
            controls.set_ylabel("V")
        else:
            coil.set_ylabel("both coils (mA)", color="tab:red")
            controls.legend(loc="center right", fontsize=7)
        for part in (grid, controls):
            part.grid(True, linewidth=0.3)

    figure.suptitle("Sector mode changes at tt (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
