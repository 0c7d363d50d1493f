import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dorac import characterise, loop, model, parameters_file
from dorac.loop_whole import replace_table
from dorac.measure import crossings, phase_errors
from dorac.spice import SimulationError, read_operating_point, read_table

N = 16
T_REF_S = loop.T_REF_S
RELOCK_ERROR_S = model.RELOCK_ERROR_S
FIRST_REF_S = 5e-9
ENABLE_EDGE = 1
LOGIC_EDGE_S = 100e-12

# the run ends TAIL_CYCLES after the fast lock; while the last CHECK_CYCLES are not all within 100 ps it
# goes on by EXTEND_CYCLES, at most EXTENSIONS times
TAIL_CYCLES = 60
CHECK_CYCLES = 40
EXTEND_CYCLES = 40
EXTENSIONS = 3

# the model runs long enough to judge its own relock as the model bench does
MODEL_CYCLES = characterise.RELOCK_CYCLES_LONG
SWITCH_BACK_CYCLES = 2

RECORD = "relock_whole.json"
BENCHES = ("relock_whole", "relock_ready")
CORNERS = ("tt", "ss", "ff")
WRITTEN = ("v(ref)", "v(fb)", "v(vctrl)", "v(vreg)", f"v({loop.FILTER_NODE})") + tuple(
    f"v({node})" for node in loop.PUMP_BIAS_NODES)


@dataclass
class Schedule:
    """reference edge indices of the logic's wake, counted on the source's rising edges from FIRST_REF_S"""

    pin: int
    enable: int
    sector_buffer: int
    release: int
    fast_end: int
    stop: int

    def time(self, edge):
        return FIRST_REF_S + edge * T_REF_S

    @property
    def arm_s(self):
        return self.time(self.release) + T_REF_S / 2

    @property
    def pin_to_release_s(self):
        return (self.release - self.pin) * T_REF_S

    def stops(self):
        """edge indices at which the run may stop, the first and then each extension"""
        return [self.stop + k * EXTEND_CYCLES for k in range(EXTENSIONS + 1)]


def schedule(n=N, enable=ENABLE_EDGE, fast_cycles=model.FAST_CYCLES, tail=TAIL_CYCLES):
    """the RTL's wake as reference edges, with the pin just after the edge before the synchroniser's first"""
    release = enable + model.START_CYCLES
    buffer = enable
    if n >= model.RESONANT_MIN_N:
        buffer = release
        release += model.BUFFER_LEAD_CYCLES
    return Schedule(pin=enable - model.WAKE_TAKEN_CYCLES, enable=enable, sector_buffer=buffer, release=release,
                    fast_end=release + fast_cycles, stop=release + fast_cycles + tail)


def wake_edges(presets, plan, ready=False, n=N):
    """levels and edges of the logic outputs from standby through the wake; ready keeps bias and pump on"""
    levels = loop.code_levels(presets, n)
    resonant = n >= model.RESONANT_MIN_N
    on, release, fast_end = plan.time(plan.enable), plan.time(plan.release), plan.time(plan.fast_end)
    edges = {name: (0, on) for name in ("en_bias", "en_reg", "en_ring", "en_ls", "en_cp")}
    if ready:
        edges.update(en_bias=(1, None), en_cp=(1, None))
    edges["preset"] = (0, [on, release])
    edges["dac_en"] = (0, [on, release])
    edges["div_rstb"] = (0, release)
    edges["arm"] = (0, plan.arm_s)
    edges["fast_lock"] = (0, [release, fast_end])
    if resonant:
        edges["coil_on"] = (0, on)
        edges["en_sbuf"] = (0, plan.time(plan.sector_buffer))
    else:
        edges["strong"] = (0, on)
        edges["en_sbuf"] = (0, on)

    # the pump code steps to the fast code and back on the same edges as fast_lock
    normal = loop.bits(presets["icp_code"], 4)
    fast = loop.bits(model.fast_code(presets["icp_code"]), 4)
    for k, (low, high) in enumerate(zip(normal, fast)):
        if low != high:
            edges[f"icp{k}"] = (low, [release, fast_end])
    for name in edges:
        levels.pop(name, None)
    return levels, edges


def reference(vdd, edge_s):
    """ref through a kit buf_4, rising at FIRST_REF_S and every period after"""
    return [f"vs_ref s_ref 0 pulse(0 {vdd} {FIRST_REF_S - edge_s / 2:.6e} {edge_s:.6g} {edge_s:.6g} "
            f"{T_REF_S / 2 - edge_s:.4e} {T_REF_S:.4e})",
            "xb_ref s_ref 0 0 logic logic ref sky130_fd_sc_hd__buf_4"]


def deck(sim, presets, plan, ready, stop_s=None, nodesets=None, n=N, steps=loop.LOCK_STEPS):
    vdd = sim.corner.vdd
    step = loop.grid_step(n, steps)
    edge = math.ceil(LOGIC_EDGE_S / step - 1e-6) * step
    levels, edges = wake_edges(presets, plan, ready, n)
    lines = [f"vrail rail 0 {vdd}"]
    lines += [f"vi_{name} rail vdd_{name} 0" for name in loop.SUPPLIES]
    sources, nodes = loop.logic_sources(vdd, levels, edges, edge)
    lines.append(sources)
    lines += reference(vdd, edge)
    lines.append("xdut " + " ".join(nodes.get(port, port) for port in loop.DORAC_PORTS) + " dorac")

    # rshunt gives the filter and the disabled blocks' nodes a path to ground in standby
    lines.append(".option method=trap klu rshunt=1e12")
    for node, volts in (nodesets or {}).items():
        lines.append(f".nodeset v({node})={volts:.6g}")
    if stop_s is not None:
        lines.append(f".tran {step:.4e} {stop_s:.6e} 0 {step:.4e}")
        lines.append(f".save {' '.join(WRITTEN)}")
    return "\n".join(lines)


def standby_guess(sim, presets, plan, ready):
    """the standby deck's node voltages at 27 C, the first Newton guess at the corner's temperature"""
    control = "option temp=27\nop\nset filetype=ascii\nwrite relock_guess.raw all"
    sim.run("relock_guess", deck(sim, presets, plan, ready), control, includes=loop.INCLUDES)
    return read_operating_point(sim.path("relock_guess.raw"))


def check_block(plan, last_edge, threshold):
    """nutmeg lines that set unsettled to 1 where any of the CHECK_CYCLES ref edges up to last_edge has a
    fb edge more than 100 ps away; a failed measure leaves its value at 0 and so counts as unsettled"""
    first = last_edge - CHECK_CYCLES + 1
    return [
        "let unsettled = 0",
        f"let edge = {first}",
        f"while edge <= {last_edge}",
        f"let window = {FIRST_REF_S - T_REF_S / 2:.6e} + edge * {T_REF_S:.6e}",
        "let check_ref = 0",
        "let check_fb = 0",
        f"meas tran check_ref when v(ref)={threshold:.4f} rise=1 td=$&window",
        f"meas tran check_fb when v(fb)={threshold:.4f} rise=1 td=$&window",
        f"if abs(check_fb - check_ref) > {RELOCK_ERROR_S:.3e}",
        "let unsettled = 1",
        "end",
        "let edge = edge + 1",
        "end",
    ]


def control(plan, threshold, name):
    """the run in stops: each after the stop edge's cycle, and the next only while the check fails"""
    stops = plan.stops()
    lines = ["optran 0 1 1 100n 1u 0", f"stop when time > {plan.time(stops[0]) + T_REF_S / 2:.6e}", "run"]
    lines += check_block(plan, stops[0] - 1, threshold)
    for stop in stops[1:]:
        lines += ["if unsettled > 0", "delete all", f"stop when time > {plan.time(stop) + T_REF_S / 2:.6e}",
                  "resume"]
        lines += check_block(plan, stop - 1, threshold)
        lines.append("end")
    lines += ["print unsettled", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(WRITTEN)}",
              "rusage all"]
    return "\n".join(lines)


def run(sim, presets, plan, ready, name="relock"):
    nodesets = standby_guess(sim, presets, plan, ready)
    final_s = plan.time(plan.stops()[-1]) + T_REF_S
    result = sim.run(name, deck(sim, presets, plan, ready, final_s, nodesets),
                     control(plan, sim.corner.vdd / 2, name), includes=loop.INCLUDES,
                     may_fail=("check_ref", "check_fb"))
    waves = read_table(sim.path(f"{name}.txt"))
    return result, waves


# reading the run

def comparisons(ref_edges, fb_edges, release_s, end_s):
    """ref edges from the first PFD comparison after the release to half a period before end_s, and each
    one's |error| to its nearest fb edge, so a slipped cycle counts as large"""
    ref = np.asarray(ref_edges)
    ref = ref[(ref > release_s + T_REF_S / 2) & (ref < end_s - T_REF_S / 2)]
    fb = np.asarray(fb_edges)
    fb = fb[fb > release_s]
    if len(ref) == 0 or len(fb) == 0:
        raise SimulationError("no PFD comparison after the release")
    return ref, model.nearest_errors(ref, fb)


def signed_error(ref_edge, fb_edges):
    """fb minus ref for the fb edge nearest to ref_edge"""
    fb = np.asarray(fb_edges)
    return float(fb[np.argmin(np.abs(fb - ref_edge))] - ref_edge)


def relock_read(ref, nearest, release_s, pin_to_release_s, settled=None):
    """time from the wake pin to the last ref edge with more than 100 ps of error, or None where the last
    `settled` edges (CHECK_CYCLES unless given) are not all within 100 ps"""
    settled = CHECK_CYCLES if settled is None else settled
    if len(nearest) < settled:
        raise ValueError(f"{len(nearest)} PFD comparisons, {settled} needed")
    if np.any(nearest[-settled:] > RELOCK_ERROR_S):
        return None
    late = np.flatnonzero(nearest > RELOCK_ERROR_S)
    last = ref[late[-1]] if len(late) else release_s
    return pin_to_release_s + float(last - release_s)


def agreement_pct(model_s, transistor_s):
    if transistor_s <= 0:
        raise ValueError("the transistor relock must be positive")
    return 100 * abs(model_s - transistor_s) / transistor_s


def within_cycle(nearest, limit=RELOCK_ERROR_S):
    """index of the first comparison from which every |error| stays within limit"""
    late = np.flatnonzero(np.asarray(nearest) > limit)
    return int(late[-1] + 1) if len(late) else 0


def switch_back(nearest, fast_edge):
    """largest |error| over the last SWITCH_BACK_CYCLES comparisons of the fast lock and from its end, where
    comparison fast_edge is the first on the normal code"""
    if len(nearest) <= fast_edge:
        raise ValueError("the run ends before the fast lock does")
    return float(np.max(nearest[fast_edge - SWITCH_BACK_CYCLES:fast_edge])), float(np.max(nearest[fast_edge:]))


def model_relock(p, fast, presets, vctrl_start, first_error_s, enabled_for_s, lead_s, pin_to_release_s,
                 dac_off_s, cycles=MODEL_CYCLES):
    """the model's relock from the transistor run's start, on the same time scale: its first ref edge is
    the run's first comparison, lead_s after the release, and vctrl_start is the run's vctrl one model
    lead before it; the dac switches off dac_off_s from the model's time zero"""
    ref, fb, _ = model.simulate(p, presets["band"], vctrl_start, presets["icp_a"], first_error_s, cycles,
                                wake_at_s=enabled_for_s, dac_off_at_s=dac_off_s, fast=fast)
    nearest = model.nearest_errors(ref, fb)
    settled = relock_read(ref - ref[0] + lead_s, nearest, 0.0, pin_to_release_s, model.SETTLED_CYCLES)
    return settled, ref, nearest


def measure_variant(sim, ready):
    # the parameters carry the charge table of the chosen pump code at N = 16 already
    p, currents = characterise.parameters(sim)
    p, presets = characterise.choose(p, N, currents)
    code = model.fast_code(presets["icp_code"])
    tables = {code: characterise.charge_table(sim, p, code, presets["vctrl_v"], currents)}
    fast = characterise.fast_lock(p, N, presets["icp_code"], currents, tables)
    blocks_cpu = sim.cpu_seconds

    plan = schedule()
    result, waves = run(sim, presets, plan, ready)
    figures, failures, record = read_run(p, fast, presets, plan, waves, sim.corner.vdd)
    figures["relock_cpu_s"] = result.cpu_seconds
    figures["blocks_cpu_s"] = blocks_cpu
    figures["cpu_s"] = sim.cpu_seconds
    parameters_file.write(p, sim.path(RECORD), corner=sim.corner.name, ready=ready, presets=presets,
                          figures=figures, waves="relock.txt", **record)
    return figures, failures


def read_run(p, fast, presets, plan, waves, vdd):
    """figures of one wake run and the model from its start, the failures, and the error sequences"""
    t = waves["time"]
    threshold = vdd / 2
    ref_edges = crossings(t, waves["v(ref)"], threshold)
    fb_edges = crossings(t, waves["v(fb)"], threshold)
    release = float(ref_edges[np.argmin(np.abs(ref_edges - plan.time(plan.release)))])
    ref, nearest = comparisons(ref_edges, fb_edges, release, t[-1])
    fb_edges = fb_edges[fb_edges > release]
    errors = phase_errors(ref, fb_edges)
    first_error = signed_error(ref[0], fb_edges)
    relock = relock_read(ref, nearest, release, plan.pin_to_release_s)

    # the pump bias at the release against its level at the end shows whether it had settled
    bias = {node: float(np.interp(release, t, waves[f"v({node})"]) - waves[f"v({node})"][-1])
            for node in loop.PUMP_BIAS_NODES}
    enable = plan.time(plan.enable)
    fast_edge = plan.fast_end - plan.release - 1
    before, after = switch_back(nearest, fast_edge)
    at_fast_end = ref[fast_edge]
    kick = (float(np.interp(at_fast_end + 2e-9, t, waves[f"v({loop.FILTER_NODE})"]))
            - float(np.interp(at_fast_end - 0.2e-9, t, waves[f"v({loop.FILTER_NODE})"])))

    figures = {
        "first_error_ps": first_error * 1e12,
        "within_100ps_us": (ref[within_cycle(nearest[:fast_edge])] - release) * 1e6,
        "fast_end_before_ps": before * 1e12,
        "fast_end_after_ps": after * 1e12,
        "fast_end_c1_step_mv": kick * 1e3,
        "compared_cycles": len(nearest),
        "pump_bias_departure_mv": max(abs(v) for v in bias.values()) * 1e3,
        "vctrl_release_v": float(np.interp(release, t, waves["v(vctrl)"])),
        "band": presets["band"],
        "dac_code": presets["dac_code"],
        "icp_code": presets["icp_code"],
    }

    # the model from the same codes, release and vctrl
    lead = float(ref[0] - release)
    origin = float(ref[0]) - model.first_reference_s(p, first_error)
    vctrl_start = float(np.interp(origin, t, waves["v(vctrl)"]))
    try:
        model_s, _, model_nearest = model_relock(p, fast, presets, vctrl_start, first_error, origin - enable,
                                                 lead, plan.pin_to_release_s, release - origin)
    except ValueError as error:
        raise SimulationError(f"model: {error}") from error
    if model_s is not None:
        figures["model_relock_us"] = model_s * 1e6
    model_before, model_after = switch_back(model_nearest, fast_edge)
    figures.update(model_fast_end_before_ps=model_before * 1e12, model_fast_end_after_ps=model_after * 1e12)

    failures = []
    if relock is None:
        # a run that never settles prints its span as a lower bound, so the row fails
        figures["relock_us"] = (ref[-1] - release + plan.pin_to_release_s) * 1e6
        figures["relock_failed"] = 1
        failures.append("the error was not within 100 ps over the run's last cycles")
    else:
        figures["relock_us"] = relock * 1e6
    if model_s is None:
        failures.append("the model did not relock")
    elif relock is not None:
        figures["relock_agreement_pct"] = agreement_pct(model_s, relock)

    record = {"errors_s": [float(e) for e in errors], "nearest_s": [float(e) for e in nearest],
              "model_nearest_s": [float(e) for e in model_nearest]}
    return figures, failures, record


def measure(sim, ready=False):
    from dorac.spice import print_figures

    figures, failures = measure_variant(sim, ready)
    if failures:
        print_figures("relock", figures)
        raise SimulationError("; ".join(failures))
    return figures


def measure_ready(sim):
    return measure(sim, ready=True)


# committed table

ROWS = (
    ("relock from the wake pin (us)", "relock_us", "{:.2f}"),
    ("model relock from the same start (us)", "model_relock_us", "{:.2f}"),
    ("agreement (%)", "relock_agreement_pct", "{:.1f}"),
    ("first error (ps)", "first_error_ps", "{:.0f}"),
    ("within 100 ps during the fast lock, from the release (us)", "within_100ps_us", "{:.2f}"),
    ("largest error, last 2 cycles of the fast lock (ps)", "fast_end_before_ps", "{:.0f}"),
    ("largest error from the fast lock's end (ps)", "fast_end_after_ps", "{:.0f}"),
    ("model, largest error from the fast lock's end (ps)", "model_fast_end_after_ps", "{:.0f}"),
    ("C1 step at the fast lock's end (mV)", "fast_end_c1_step_mv", "{:.1f}"),
    ("pump bias at the release against the end (mV)", "pump_bias_departure_mv", "{:.1f}"),
    ("CPU of the run (min)", "cpu_min", "{:.0f}"),
)


def table(records, command, commit):
    columns = [(bench, corner) for bench in BENCHES for corner in CORNERS if (bench, corner) in records]
    names = {"relock_whole": "as built", "relock_ready": "bias and pump ready"}
    lines = [f"Generated by `{command}` on {commit}; transistors (extracted ring, every other block its schematic) "
             "from standby through the wake at N = 16, model from the same start.", ""]
    lines.append("| Figure | " + " | ".join(f"{names[b]}, {c}" for b, c in columns) + " |")
    lines.append("|---" * (1 + len(columns)) + "|")
    for label, name, form in ROWS:
        cells = []
        for column in columns:
            value = records[column].get(name)
            cells.append("" if value is None or value != value else form.format(value))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5 or argv[1] != "table":
        raise SystemExit("usage: python -m dorac.relock_whole table OUTPUT COMMAND RUNS_FOLDER...")
    output, command, folders = Path(argv[2]), argv[3], [Path(folder) for folder in argv[4:]]
    commits = sorted({(folder / "commit").read_text().strip() for folder in folders if (folder / "commit").exists()})
    commit = " and ".join(commits) if commits else "an uncommitted tree"
    records = {}
    for path in sorted(found for folder in folders for found in folder.rglob(RECORD)):
        data = json.loads(path.read_text())
        key = (BENCHES[1] if data["ready"] else BENCHES[0], data["corner"])
        if key in records:
            raise SystemExit(f"two records of {key[0]} at {key[1]} under {', '.join(map(str, folders))}")
        records[key] = {**data["figures"], "cpu_min": data["figures"]["cpu_s"] / 60}
    if not records:
        raise SystemExit(f"no records under {', '.join(map(str, folders))}")
    text = output.read_text() if output.exists() else ""
    output.write_text(replace_table(text, table(records, command, commit)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
