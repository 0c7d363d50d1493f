import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from dorac import characterise, loop
from dorac.measure import crossings, ripple_jitter, time_error_difference
from dorac.spice import SimulationError, Simulator, print_figures, read_table

# each group's share of the deterministic jitter row in ps; the rest draws on the 1 ps held in hand
BUDGET_PS = {
    "sector": 5.5,
    "regulator_bias": 1.5,
    "pump": 1.0,
    "pfd_dividers_tap": 1.0,
    "rest": 1.0,
}
GROUP_TITLES = {
    "regulator_bias": "regulator and bias",
    "pump": "pump",
    "pfd_dividers_tap": "PFD, dividers and tap",
    "sector": "sector buffer, coil switches and local buffers",
    "rest": "filter, DAC, level shifter rail and logic",
}

# the all-rippled run and the control come first, so that a short run still gives the total
RUNS = ("all", "control") + tuple(loop.SUPPLY_GROUPS)
WORKERS = int(os.environ.get("DORAC_SPLIT_WORKERS", "2"))

# filtered rails and the raw supply pins that feed them
RAILS = {"vcp": ("v(vdd_cp)", "v(xdut.xcore.vcp)"), "vdiv": ("v(vdd_div)", "v(xdut.vdiv)")}

COMMAND = "make ripple-split"


def rippled_supplies(run):
    if run == "all":
        return loop.RIPPLED
    if run == "control":
        return ()
    return loop.SUPPLY_GROUPS[run]


def locked_restart(sim):
    """block measurements, presets, ring fit and the lead-in run, as the loop bench makes them"""
    parameters, currents = loop.block_parameters(sim)
    _, presets = characterise.choose(parameters, loop.N, currents)
    fit = loop.ring_fit(sim, presets["band"], presets["vctrl_v"])
    state, locked = loop.lead_in(sim, presets, loop.locked_start(sim, presets, fit), fit)
    return presets, state, locked


def raw_columns(path, names):
    """the named vectors of an ngspice binary raw file, with time"""
    listed, points = loop.read_raw(path)
    missing = [name for name in names if name not in listed]
    if missing:
        raise SimulationError(f"{path}: {', '.join(missing)} missing")
    return {name: points[:, listed.index(name)] for name in ("time",) + tuple(names)}


def rail_drops(path):
    """mean drop in V across each rail filter over the lead-in run's last reference period"""
    names = [node for pair in RAILS.values() for node in pair]
    columns = raw_columns(path, names)
    t = columns["time"]
    keep = t >= t[-1] - loop.T_REF_S
    if np.count_nonzero(keep) < 10:
        raise SimulationError(f"{path} holds too few points in its last reference period")
    return {rail: float(np.mean(columns[raw][keep] - columns[filtered][keep]))
            for rail, (raw, filtered) in RAILS.items()}


def ripple_start(t, rail, swing=loop.RIPPLE_V):
    """first time the rail moves by a quarter of the ripple's swing from its level at the start"""
    t = np.asarray(t, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if len(t) != len(rail) or len(t) < 2:
        raise ValueError("the rail needs as many samples as t, and at least two")
    moved = np.flatnonzero(np.abs(rail - rail[0]) > swing / 4)
    if len(moved) == 0:
        raise ValueError("the rail never ripples")
    return float(t[moved[0]])


def grid_edges(waves, run, vdd):
    """rising grid crossings of half the sector's own supply, which ripples only when the sector does"""
    t = waves["time"]
    if "sbuf" in rippled_supplies(run):
        return crossings(t, waves["v(grid)"], waves["v(rail)"] / 2)
    return crossings(t, waves["v(grid)"], vdd / 2)


def grid_jitter(waves, run, vdd, start, stop):
    """the run's dj_pp_ps over start to stop, read at the same threshold as grid_edges"""
    rail = waves["v(rail)"] if "sbuf" in rippled_supplies(run) else np.full(len(waves["time"]), vdd)
    return ripple_jitter(waves["time"], waves["v(grid)"], rail, start, stop)


def ripple_run(sim, presets, state, locked, run):
    figures = loop.rippled(sim, presets, state, locked, rippled_supplies=rippled_supplies(run), control=False)
    waves = read_table(sim.path("lock_ripple.txt"))
    return figures, waves, sim.cpu_seconds


def split(sim, workers=WORKERS):
    presets, state, locked = locked_restart(sim)
    drops = rail_drops(sim.path("lock_lead_in.raw"))
    restart_cpu = sim.cpu_seconds
    print_figures("ripple_split", {"restart_cpu_s": restart_cpu, "vcp_drop_mv": drops["vcp"] * 1e3,
                                   "vdiv_drop_mv": drops["vdiv"] * 1e3})

    sims = {run: Simulator(sim.folder / f"split_{run}", sim.header, sim.netlist, sim.corner) for run in RUNS}
    results, failed = {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {run: pool.submit(ripple_run, sims[run], presets, state, locked, run) for run in RUNS}
        for run, future in futures.items():
            try:
                results[run] = future.result()
            except SimulationError as error:
                print(f"run {run} failed: {error}")
                failed.append(run)
    if "control" not in results:
        raise SimulationError("the control run failed, so no share can be read")

    # every run shares the restart, so the control's ripple start holds for all of them
    control = results["control"][1]
    start = ripple_start(control["time"], control["v(rail)"])
    judged = (start + loop.RIPPLE_SKIPPED / loop.RIPPLE_HZ,
              start + (loop.RIPPLE_SKIPPED + loop.RIPPLE_PERIODS) / loop.RIPPLE_HZ)
    vdd = sim.corner.vdd
    reference = grid_edges(control, "control", vdd)
    reference = reference[(reference >= judged[0]) & (reference <= judged[1])]

    figures = {}
    for run, (ripple_figures, waves, cpu) in results.items():
        if abs(ripple_start(waves["time"], waves["v(rail)"]) - start) > 10e-12:
            raise SimulationError(f"the ripple of run {run} does not start with the control's")
        if run != "control":
            figures[f"{run}_share_ps"] = time_error_difference(grid_edges(waves, run, vdd), reference) * 1e12
        # the loop bench reads the grid at half the rippled source, which a clean sector never sees
        figures[f"{run}_dj_pp_ps"] = grid_jitter(waves, run, vdd, *judged) * 1e12
        figures[f"{run}_ripple_error_ps"] = ripple_figures["ripple_run_error_ps"]
        figures[f"{run}_cpu_s"] = cpu
    figures["cpu_s"] = restart_cpu + sum(cpu for _, _, cpu in results.values())
    print_figures("ripple_split", figures)
    if failed:
        raise SimulationError("no figures from the runs " + ", ".join(failed))
    return figures


def measure(sim):
    """the figures are printed as they are read, so a failed run leaves the others' in the log"""
    return {"cpu_s": split(sim)["cpu_s"]}


def table(figures, corner, command=COMMAND):
    lines = [
        "# Ripple split by supply group",
        "",
        f"This table is generated by `{command}` from the loop bench's ripple run at {corner} "
        "(extracted ring, the other blocks schematic). Each group's supplies carry the 50 mV, 80 MHz ripple "
        "alone while every other supply stays clean, and the control run has no supply rippled. Every run "
        "starts from the same restart. A group's share is its grid time error minus the control's, edge by "
        "edge, with the least-squares mean period removed, peak to peak over the judged window of `dj_pp_ps`. "
        "The grid is read at half of the sector buffer's own supply, which ripples only where that supply does.",
        "",
        "| Group | Supplies | Share (ps) | Budget (ps) | Within budget |",
        "|---|---|---|---|---|",
    ]
    for group, supplies in loop.SUPPLY_GROUPS.items():
        share = figures.get(f"{group}_share_ps")
        shown = "missing" if share is None else f"{share:.2f}"
        verdict = "missing" if share is None else ("yes" if share <= BUDGET_PS[group] else "no")
        names = ", ".join(f"`{name}`" for name in supplies)
        lines.append(f"| {GROUP_TITLES[group]} | {names} | {shown} | {BUDGET_PS[group]:g} | {verdict} |")

    def value(name, unit="ps"):
        number = figures.get(name)
        return "missing" if number is None else f"{number:.2f} {unit}"

    lines += [
        "",
        "| Run | Figure |",
        "|---|---|",
        f"| every supply rippled, minus the control | {value('all_share_ps')} |",
        f"| every supply rippled, `dj_pp_ps` as the loop bench reads it | {value('all_dj_pp_ps')} |",
        f"| control, `ripple_free_dj_ps` as the loop bench reads it, no supply rippled | {value('control_dj_pp_ps')} |",
        f"| pump rail filter drop (`vcp`) in the lead-in run | {value('vcp_drop_mv', 'mV')} |",
        f"| divider rail filter drop (`vdiv`) in the lead-in run | {value('vdiv_drop_mv', 'mV')} |",
        f"| ngspice CPU of the restart and the seven runs | {value('cpu_s', 's')} |",
        "",
        "The last group draws on the 1 ps held in hand. The control's own figure is the loop's motion through "
        "the window, which the shares leave out. A figure shown as missing was not produced, and the command's "
        "log says why.",
        "",
    ]
    return "\n".join(lines)


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^([a-z_]\w*) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: python -m dorac.ripple_split COMMAND_LOG CORNER TABLE [COMMAND]", file=sys.stderr)
        return 2
    log = Path(argv[1])
    figures = read_figures(log) if log.exists() else {}
    Path(argv[3]).write_text(table(figures, argv[2], *argv[4:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
