import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
DIVIDE_RATIOS = range(8, 17)
RESONANT_FROM = 12
SIM = "signoff sim signoff/sweeps/modes.toml"

RUNNING = [
    ("grid_frequency", "grid (MHz)", "{:.1f}"),
    ("swing", "swing (%)", "{:.1f}"),
    ("duty", "duty (%)", "{:.1f}"),
    ("buffer_current", "buffer current (mA)", "{:.2f}"),
    ("coil_current", "coil current peak (mA)", "{:.1f}"),
    ("coil_power", "coil power (mW)", "{:.2f}"),
    ("vclk_drop", "vclk drop (mV)", "{:.0f}"),
    ("modes_cpu", "CPU (s)", "{:.1f}"),
]
RESONANCE = [
    ("clock_resonance", "clock resonance (MHz)", "{:.0f}"),
    ("clock_impedance", "impedance (Ohm)", "{:.0f}"),
    ("clock_q", "Q", "{:.1f}"),
    ("decoupling_resonance", "decoupling resonance (MHz)", "{:.0f}"),
    ("decoupling_impedance", "impedance (Ohm)", "{:.2f}"),
    ("decoupling_q", "Q", "{:.1f}"),
    ("resonance_cpu", "CPU (s)", "{:.1f}"),
]
OPEN = [
    ("open_resonances", "resonances", "{:.0f}"),
    ("open_capacitance_400", "C at 400 MHz (pF)", "{:.1f}"),
    ("open_resistance_400", "R at 400 MHz (Ohm)", "{:.0f}"),
    ("open_capacitance_550", "C at 550 MHz (pF)", "{:.1f}"),
    ("open_resistance_550", "R at 550 MHz (Ohm)", "{:.0f}"),
]
CHANGE = [
    ("swing_before", "swing before the stop (%)", "{:.1f}"),
    ("coil_current_stopped", "largest coil current while stopped (mA)", "{:.2f}"),
    ("coil_current_moving", "largest coil current while the switches move (mA)", "{:.2f}"),
    ("grid_waiting", "mean grid level before the restart (V)", "{:.3f}"),
    ("coil_current_restarted", "largest coil current after the restart (mA)", "{:.1f}"),
    ("swing_after", "swing after the restart (%)", "{:.1f}"),
]
DIRECTIONS = (("to_bypass", "resonant N = 12 to bypass N = 11"), ("to_resonant", "bypass N = 11 to resonant N = 12"))


def failure(folder):
    """last error line (else the last line) of the first command log under folder"""
    for log in sorted((folder / "spec").glob("*/*/command.log")):
        lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
        errors = [line for line in lines if "Error" in line]
        if lines:
            return "failed: " + (errors or lines)[-1].replace("|", "/")
    return "failed with no command log"


def read_run(folder):
    """({row: (value, netlist)}, None) from one run's spec/values.csv, or ({}, reason) when it has no values"""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return {}, "not run: no spec/values.csv"
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values table")
        values = {}
        for row in reader:
            try:
                values[row["row"]] = (float(row["value"]), row["netlist"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: row {row.get('row')!r} has no number") from error
    if not values:
        return {}, failure(folder)
    return values, None


def cells(values, reason, columns):
    if reason:
        return [reason] + [""] * (len(columns) - 1)
    return [style.format(values[name][0]) if name in values else "missing" for name, _, style in columns]


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def build(root):
    root = Path(root)
    netlists, failures, cpu = set(), 0, {}

    def take(folder, bench):
        nonlocal failures
        values, reason = read_run(folder)
        netlists.update(netlist for _, netlist in values.values())
        failures += reason is not None
        for name, (value, _) in values.items():
            if name.endswith("_cpu"):
                cpu[bench] = cpu.get(bench, 0.0) + value
        return values, reason

    running = []
    for corner in CORNERS:
        for n in DIVIDE_RATIOS:
            values, reason = take(root / "sector_modes" / corner / f"n{n}", "sector_modes")
            mode = "resonant" if n >= RESONANT_FROM else "bypass"
            running.append([corner, str(n), mode] + cells(values, reason, RUNNING))

    closed, opened = [], []
    for corner in CORNERS:
        values, reason = take(root / "sector_resonance" / corner, "sector_resonance")
        closed.append([corner] + cells(values, reason, RESONANCE))
        opened.append([corner] + cells(values, reason, OPEN))

    values, reason = take(root / "sector_mode_change" / "tt", "sector_mode_change")
    columns = [[cells(values, reason, [(f"{key}_{name}", label, style) for name, label, style in CHANGE])]
               for key, _ in DIRECTIONS]
    change = [[label] + [column[0][k] for column in columns] for k, (_, label, _) in enumerate(CHANGE)]
    change.append(["CPU of both (s)", cells(values, reason, [("change_cpu", "", "{:.1f}")])[0], ""])

    runs = len(running) + len(closed) + 1
    if netlists == {"schematic"}:
        source = "Every figure comes from the schematic, as the netlist column of those files says."
    else:
        source = "The netlist column of those files names " + (", ".join(sorted(netlists)) or "no netlist") + "."
    if failures:
        outcome = f"{failures} of {runs} runs gave no values, and each stands in its table with its error."
    else:
        outcome = f"All {runs} runs gave values."
    lines = [
        "# Clock sector modes",
        "",
        "This file is generated by `make modes-sector`, which runs the benches below and then "
        f"`doc/modes_sector_table.py {root} doc/modes_sector.md` on the `spec/values.csv` of every run. "
        f"{source} {outcome} "
        "The definitions are given in the Characterisation section of the Clock sector document.",
        "",
        "## Running points",
        "",
        f"Each row is `{SIM} sector_modes --corner CORNER --at n=N -j 1 --out {root}/sector_modes/CORNER/nN`, "
        "with the grid at N x 50 MHz.",
        "",
    ]
    lines += table(["corner", "N", "mode"] + [label for _, label, _ in RUNNING], running)
    lines += ["", "## Resonances", "",
              f"Each row is `{SIM} sector_resonance --corner CORNER -j 1 --out {root}/sector_resonance/CORNER`. "
              "The first table has the coil switches closed, and the second has them open with the grid hold on.", ""]
    lines += table(["corner"] + [label for _, label, _ in RESONANCE], closed)
    lines += [""]
    lines += table(["corner"] + [label for _, label, _ in OPEN], opened)
    lines += ["", "## Mode change", "",
              f"The run is `{SIM} sector_mode_change --corner tt -j 1 --out {root}/sector_mode_change/tt`, "
              "and its grid waveforms are drawn in `doc/mode_change.png`. "
              "In both runs strong stays high from the stop to the end, as in POWER.", ""]
    lines += table(["figure"] + [label for _, label in DIRECTIONS], change)
    lines += ["", "## CPU", "", "The CPU is the sum of the benches' own `cpu_s` figures over the runs above.", ""]
    lines += table(["bench", "CPU (s)"], [[bench, f"{seconds:.0f}"] for bench, seconds in cpu.items()]
                   + [["all", f"{sum(cpu.values()):.0f}"]])
    return "\n".join(lines) + "\n", failures


def main(argv):
    if len(argv) != 3:
        print("usage: modes_sector_table.py RUNS_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    text, failures = build(argv[1])
    Path(argv[2]).write_text(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
