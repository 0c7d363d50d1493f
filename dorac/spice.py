import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

_COUNTING = threading.Lock()

ROOT = Path(__file__).resolve().parent.parent
SPICE_DIR = ROOT / "spice"

KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    seed: str = ""


@dataclass
class Result:
    values: dict
    log: str
    folder: Path
    cpu_seconds: float

    def __getitem__(self, key):
        if key not in self.values:
            raise SimulationError(f"measure {key} missing from {self.folder}")
        return self.values[key]


class Simulator:
    """ngspice runs with the corner's header and the cells' netlist"""

    def __init__(self, folder, header, netlist, corner):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.corner = corner
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu_seconds = 0.0

    @classmethod
    def from_environment(cls):
        env = os.environ
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not env.get(k)]
        if missing:
            raise SimulationError("not run under signoff: " + ", ".join(missing) + " unset")
        corner = Corner(
            name=env.get("SIGNOFF_CORNER", "tt"),
            process=env.get("SIGNOFF_PROCESS", "tt"),
            vdd=float(env["SIGNOFF_VDD"]),
            temp=float(env.get("SIGNOFF_TEMP", "27")),
            res=env.get("SIGNOFF_RES", "typ"),
            cap=env.get("SIGNOFF_CAP", "typ"),
            seed=env.get("SIGNOFF_SEED", ""),
        )
        return cls(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner)

    def kit_cells(self, name, texts):
        """kit standard cells that the deck uses and the cells' netlist does not define"""
        defined = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I)}
        wanted = set()
        for text in texts:
            wanted |= {m.lower() for m in KIT_CELL.findall(text)}
        wanted -= defined
        if not wanted:
            return None
        blocks, keep = [], False
        for line in KIT_CELLS.read_text().splitlines():
            if line.lower().startswith(".subckt"):
                keep = line.split()[1].lower() in wanted
            if keep:
                blocks.append(line)
            if keep and line.lower().startswith(".ends"):
                keep = False
        found = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", "\n".join(blocks), re.M | re.I)}
        if found != wanted:
            raise SimulationError("kit cells not found: " + ", ".join(sorted(wanted - found)))
        path = self.folder / f"{name}.kitcells.spice"
        path.write_text("\n".join(blocks) + "\n")
        return path

    def deck(self, name, circuit, control, includes=()):
        lines = [f"* dorac {name} at {self.corner.name}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {SPICE_DIR / inc}" for inc in includes]
        texts = [circuit, self.netlist.read_text()] + [(SPICE_DIR / inc).read_text() for inc in includes]
        kit = self.kit_cells(name, texts)
        if kit:
            lines.append(f".include {kit}")
        lines += [circuit.strip(), ".control", control.strip(), ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, circuit, control, includes=(), may_fail=()):
        """run one deck; every 'name = value' line it prints is returned"""
        path = self.folder / f"{name}.cir"
        path.write_text(self.deck(name, circuit, control, includes))
        # the run's own rusage, so that runs made side by side are not counted twice
        log_path = self.folder / f"{name}.log"
        with open(log_path, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=out,
                                    stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with _COUNTING:
            self.cpu_seconds += cpu
        log = log_path.read_text()
        if proc.returncode != 0:
            raise SimulationError(f"ngspice exited {proc.returncode} on {path}")
        for line in log.splitlines():
            low = line.lower()
            fatal = ("error" in low and "warning" not in low) or "timestep too small" in low
            fatal = fatal or ("failed" in low and ("meas" in low or "analysis" in low))
            if not fatal or "error(s)" in low:
                continue
            if any(re.search(rf"\b{re.escape(m)}\b", line) for m in may_fail):
                continue
            raise SimulationError(f"{path}: {line.strip()}")
        values = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return Result(values, log, self.folder, cpu)

    def path(self, name):
        return self.folder / name


def read_table(path):
    """columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {data.shape[1] if data.size else 0} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_operating_point(path):
    """node voltages of an ngspice ascii raw file holding one operating point

    Returns {node: volts} for the circuit's nodes: currents and the internal nodes that devices add
    (names starting with m. or holding # before their end) are left out. Kit cell nodes such as a_27_47#
    are kept.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path}: not an ascii raw file") from error
    names = [lines[start + k].split("\t")[2] for k in range(count)]
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(numbers) != count:
        raise SimulationError(f"{path}: {count} names for {len(numbers)} values")
    nodes = {}
    for name, number in zip(names, numbers):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name.startswith(("i(", "m.")) or ("#" in name and not name.endswith("#")):
            continue
        nodes[name] = float(number)
    return nodes


def print_figures(bench, figures):
    """a dict, or a list of (name, value) pairs where a name repeats (one figure for each N)"""
    pairs = figures.items() if isinstance(figures, dict) else figures
    for key, value in pairs:
        print(f"{key} = {value:.6g}")
