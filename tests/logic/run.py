import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / "rtl" / "dorac_ctrl.sv"
TOP_SPICE = ROOT / "spice" / "dorac.spice"

# pins of the cells that the logic drives or reads
CELL_PINS = {
    "pfd": ("ref", "fb", "arm", "near", "ref_lost"),
    "divm": ("m0", "m1", "m2", "odd", "rstb", "fb"),
    "div23": ("rstb",),
    "cp": ("icp0", "icp1", "icp2", "icp3", "en"),
    "dac": ("code0", "code1", "code2", "code3", "code4", "code5", "en"),
    "lpf": ("preset", "fast"),
    "ring": ("band0", "band1", "band2", "en"),
    "ls": ("en",),
    "sbuf": ("strong", "en"),
    "coilsw": ("on",),
    "bias": ("en",),
    "reg": ("en",),
}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)


def subcircuit_pins(text):
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[^\n]*\n\+[^\n]*)*[^\n]*)", text, re.M | re.I):
        pins[match.group(1).lower()] = set(match.group(2).replace("\n+", " ").lower().split())
    return pins


def rtl_ports():
    """scalar port names of dorac_ctrl with buses split into bits, as the SPICE levels name them"""
    header = RTL.read_text().split(");", 1)[0]
    ports = {}
    for direction, width, name in re.findall(r"(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?\\?(\w+)", header):
        bits = [name] if not width else [f"{name}{bit}" for bit in range(int(width) + 1)]
        for bit in bits:
            ports[bit] = direction
    return ports


def interface_errors(netlist):
    """cell pins and top-level ports that the logic's ports do not meet"""
    errors = []
    cells = subcircuit_pins(Path(netlist).read_text())
    for cell, wanted in CELL_PINS.items():
        if cell not in cells:
            errors.append(f"cell {cell} not in {netlist}")
            continue
        errors += [f"cell {cell} has no pin {pin}" for pin in wanted if pin not in cells[cell]]

    top = subcircuit_pins(TOP_SPICE.read_text()).get("dorac", set())
    for port, direction in rtl_ports().items():
        if direction == "output" and port not in top and not port.startswith("rdata"):
            errors.append(f"logic output {port} is not a port of dorac")
    return errors


def known_misses():
    misses = {}
    for line in (HERE / "known_misses.txt").read_text().splitlines():
        if not line.strip():
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise SystemExit(f"known miss {name} gives no reason")
        misses[name] = reason.strip()
    return misses


def run_cases(folder, test_filter):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[RTL, HERE / "logic_tb.sv"], hdl_toplevel="logic_tb", build_args=["-g2012"],
                 build_dir=build, always=True, log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(HERE), str(ROOT)]
    environment = {"COCOTB_RANDOM_SEED": "1"}
    results = runner.test(test_module="cases", hdl_toplevel="logic_tb", build_dir=build, test_dir=folder,
                          extra_env=environment, test_filter=test_filter, log_file=folder / "cases.log")
    if not Path(results).exists():
        raise SystemExit(f"no results from the cocotb run in {folder}")
    cases, failed = [], []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        cases.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not cases:
        raise SystemExit("the cocotb run reported no cases")
    return cases, failed


def run_reset(folder):
    binary = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(HERE / "reset_tb.sv")], check=True)
    proc = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(proc.stdout + proc.stderr)
    figures = {name: int(value) for name, value in FIGURE.findall(proc.stdout)}
    if proc.returncode != 0 or set(figures) != {"unknown_outputs", "reset_value_errors"}:
        raise SystemExit(f"reset test exited {proc.returncode} with figures {figures}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--filter", help="run only the cases whose names match this pattern")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = os.times()

    misses = known_misses()
    # outside signoff the cells come from the xschem build
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "build" / "xschem").glob("*.spice"))))
    problems = interface_errors(netlist)
    reset = run_reset(folder)
    cases, failed = run_cases(folder, args.filter)

    unexpected = [name for name in failed if name.split("/")[0] not in misses and name not in misses]
    for name in failed:
        print(f"failed case {name}" + ("  (known miss)" if name not in unexpected else ""))
    for problem in problems:
        print(f"interface: {problem}")
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    cpu += after.user + after.system - before.user - before.system

    print(f"cases = {len(cases)}")
    print(f"failures = {len(unexpected) + (1 if problems else 0)}")
    print(f"known_misses_failed = {len(failed) - len(unexpected)}")
    print(f"interface_errors = {len(problems)}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_value_errors = {reset['reset_value_errors']}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
