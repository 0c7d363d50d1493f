import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "dorac_ctrl"
STAGES = Path("sky130hd") / DESIGN / "base"

# flow corner and the name the figures give it
CORNERS = {"slow": "ss", "fast": "ff"}
POWER_CORNER = "fast"

# the corner report prints slack to the picosecond
SLACK_TOLERANCE_NS = 0.0015

SECTION = re.compile(r"^corner (\w+) (max|min)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group [\w ]+$")
ENDPOINT = re.compile(r"^(\S+) \((\w+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
DECORATION = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+)% utilization\.$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?\\?(\w+)\s*;", re.M)


class ReportError(Exception):
    pass


def corner_slacks(text):
    """worst slack in ns of each corner and check type, {(corner, "max" or "min"): slack}"""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or DECORATION.match(line) or GROUP.match(line):
            continue
        header = SECTION.match(line)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise ReportError(f"corner report line {number}: {line} appears twice")
            slacks[section] = None
            continue
        row = ENDPOINT.match(line)
        if not row or section is None:
            raise ReportError(f"corner report line {number} not understood: {line}")
        required, actual, slack = (float(row.group(i)) for i in (3, 4, 5))
        expected = required - actual if section[1] == "max" else actual - required
        if abs(expected - slack) > SLACK_TOLERANCE_NS or (slack < 0) != (row.group(6) == "VIOLATED"):
            raise ReportError(f"corner report line {number} does not add up: {line}")
        slacks[section] = slack if slacks[section] is None else min(slacks[section], slack)

    wanted = {(corner, delay) for corner in CORNERS for delay in ("max", "min")}
    missing = sorted(wanted - slacks.keys())
    if missing:
        raise ReportError(f"corner report has no section for {missing}")
    empty = sorted(key for key, value in slacks.items() if value is None)
    if empty:
        raise ReportError(f"corner report has no path for {empty}")
    return slacks


def check_against_flow(slacks, metrics):
    """the corner report's worst slacks against the flow's own finish metrics"""
    for delay, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        if key not in metrics:
            raise ReportError(f"finish metrics have no {key}")
        worst = min(slacks[(corner, delay)] for corner in CORNERS)
        if abs(worst - float(metrics[key])) > SLACK_TOLERANCE_NS:
            raise ReportError(f"corner report gives {worst} ns where the flow's {key} is {metrics[key]} ns")


def route_violations(route_log, drc_report):
    """violations left by the detailed router, from its log and its own report"""
    if "Complete detail routing" not in route_log:
        raise ReportError("the detailed router did not complete")
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    if listed != int(counts[-1]):
        raise ReportError(f"the route log gives {counts[-1]} violations and the DRC report lists {listed}")
    return int(counts[-1])


def design_area(report_log):
    areas = AREA.findall(report_log)
    if len(areas) != 1:
        raise ReportError(f"the finish log gives {len(areas)} design areas")
    return float(areas[0][0])


def power_w(finish_report, corner):
    """total power in W of one corner's power report"""
    lines = finish_report.splitlines()
    # paths in the timing sections above name their corner in the same words
    headings = [i for i, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(headings) != 1:
        raise ReportError(f"the finish report has {len(headings)} power sections")
    try:
        start = lines.index(f"Corner: {corner}", headings[0])
    except ValueError:
        raise ReportError(f"the finish report has no power for corner {corner}") from None
    for line in lines[start + 1:]:
        if line.startswith("Corner:"):
            break
        total = POWER_TOTAL.match(line.strip())
        if total:
            internal, switching, leakage, power = (float(value) for value in total.groups())
            if abs(internal + switching + leakage - power) > 0.02 * power:
                raise ReportError(f"power total of corner {corner} does not add up: {line.strip()}")
            return power
    raise ReportError(f"the power report of corner {corner} has no total")


def netlist_ports(text):
    """scalar port names of a Verilog netlist with buses split into bits"""
    ports = {}
    for direction, width, name in PORT.findall(text):
        bits = [name] if not width else [f"{name}{bit}" for bit in range(int(width) + 1)]
        for bit in bits:
            ports[bit] = direction
    if not ports:
        raise ReportError("the routed netlist declares no ports")
    return ports


def read_results(work):
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    results = work / "results" / STAGES
    slacks = corner_slacks((reports / "6_corners.rpt").read_text())
    check_against_flow(slacks, json.loads((logs / "6_report.json").read_text()))

    figures = {}
    for corner, name in CORNERS.items():
        figures[f"setup_slack_{name}_ns"] = slacks[(corner, "max")]
        figures[f"hold_slack_{name}_ns"] = slacks[(corner, "min")]
    figures["drc_violations"] = route_violations((logs / "5_2_route.log").read_text(),
                                                 (reports / "5_route_drc.rpt").read_text())
    figures["area_um2"] = design_area((logs / "6_report.log").read_text())
    figures["power_estimate_mw"] = power_w((reports / "6_finish.rpt").read_text(), POWER_CORNER) * 1e3
    return figures, netlist_ports((results / "6_final.v").read_text())


def logic_bench():
    path = ROOT / "tests" / "logic" / "run.py"
    spec = importlib.util.spec_from_file_location("logic_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic = logic_bench()

    # outside signoff the cells come from the xschem build
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "build" / "xschem").glob("*.spice"))))
    problems = logic.interface_errors(netlist)

    before = os.times()
    work = folder / "orfs"
    proc = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    after = os.times()
    if proc.returncode != 0:
        raise SystemExit(f"the flow exited {proc.returncode}; its log is {work / 'flow.log'}")

    try:
        figures, ports = read_results(work)
    except (OSError, ValueError, ReportError) as error:
        raise SystemExit(f"flow reports: {error}")
    if ports != logic.rtl_ports():
        problems.append("the routed netlist's ports differ from the RTL's")
    for problem in problems:
        print(f"interface: {problem}")
    if problems:
        raise SystemExit(f"{len(problems)} interface errors")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {after.children_user + after.children_system - before.children_user - before.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
