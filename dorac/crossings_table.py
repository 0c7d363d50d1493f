import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dorac.spice import FIGURE

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ("signoff/dorac.limits.toml", "signoff/dorac.toml")
SWEEP = "signoff/sweeps/crossings.toml"
BENCHES = ("ring", "sector", "dividers", "pump", "model", "loop")
COMMAND = ".venv/bin/python -m dorac.crossings_table build/crossings doc/crossings.md"

SOURCES = {
    "ring": "ring bench, extracted ring",
    "sector": "sector bench, schematic",
    "dividers": "dividers bench, transistors with the extracted ring",
    "pump": "pump bench, schematic PFD, pump and filter, the spur with the extracted ring's gain",
    "model": "model bench, model from block benches with the extracted ring",
    "loop": "loop bench, transistors with the extracted ring",
}

EXIT = re.compile(r"^exit status (\d+)\s*$")
VERDICT = re.compile(r"^row (\w+), (met|missed) on the [^:]*: (\S+) ")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")
ERROR = re.compile(r"^[\w.]*(?:error|exception)\s*:", re.IGNORECASE)


class TableError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    sampled: bool = False


@dataclass
class Run:
    state: str
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    error: str = ""


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error


def read_rows(paths):
    """the judged rows of the crossing benches, in the order the files give them"""
    rows = []
    for path in paths:
        for spec in _load(path).get("spec", []):
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench not in BENCHES or spec.get("stretch") or "corners" in spec:
                continue
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{path}: row {spec.get('name')} has no limit")
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            "samples" in spec))
    if not rows:
        raise TableError("no rows judge the crossing benches")
    return rows


def read_corners(path):
    corners = _load(path).get("corner", [])
    if not corners:
        raise TableError(f"{path} holds no corners")
    return corners


def first_error(text):
    """the first line that reads as an error, else the last line that is not blank"""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if ERROR.match(line):
            return line
    return lines[-1] if lines else "empty log"


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_verdicts(text):
    """signoff's verdict on each row it judged in a run, {row: (worst value, met or missed)}, and the rows it
    could not measure, {row: reason}"""
    verdicts, unmeasured = {}, {}
    for line in text.splitlines():
        judged = VERDICT.match(line.strip())
        if judged:
            verdicts[judged.group(1)] = (float(judged.group(3)), judged.group(2))
            continue
        failed = UNMEASURED.match(line.strip())
        if failed:
            unmeasured[failed.group(1)] = failed.group(2)
    return verdicts, unmeasured


def read_run(folder, bench, corner):
    """a run's state, signoff's verdicts and the bench's figures, from its make log and command log"""
    folder = Path(folder)
    run_log = folder.parent / f"{folder.name}.log"
    command_log = folder / "spec" / bench / corner / "command.log"
    if not run_log.is_file():
        return Run("not run", error="no run log")
    text = run_log.read_text()
    lines = text.splitlines()
    status = EXIT.match(lines[-1]) if lines else None
    if not status:
        return Run("crashed", error="run log has no exit status")
    command = command_log.read_text() if command_log.is_file() else ""
    verdicts, unmeasured = read_verdicts(text)

    # signoff sim exits non-zero on a missed row too, so only a run with nothing judged counts as crashed
    if unmeasured or (status.group(1) != "0" and not verdicts):
        return Run("crashed", error=first_error(command or text))
    if not command:
        return Run("crashed", error="no command log")
    return Run("ran", read_figures(command), verdicts)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"{row.minimum:g} or more{unit}"
    return f"{row.maximum:g} or less{unit}"


def read_planned(path):
    """the runs that make crossings started, as {(bench, corner)}"""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} not found")
    planned = set()
    for name in path.read_text().split():
        bench, _, corner = name.partition("_")
        if bench not in BENCHES or not corner:
            raise TableError(f"{path}: {name} is not a bench and a corner")
        planned.add((bench, corner))
    if not planned:
        raise TableError(f"{path} lists no runs")
    return planned


def cell(row, run, marks):
    if run.state == "not planned":
        return "not run at this corner"
    if run.state == "not run":
        return "not run"
    if run.state == "crashed":
        return f"crashed ({marks[run.error]})"
    if row.sampled:
        values = run.figures.get(row.figure)
        return f"{values[0]:.4g} nominal, not judged" if values else "missing"
    if row.name not in run.verdicts:
        return "missing"
    value, verdict = run.verdicts[row.name]
    return f"{value:.4g} {verdict}"


def has_figure(row, run):
    return bool(run.figures.get(row.figure)) if row.sampled else row.name in run.verdicts


def corner_text(corner):
    rc = f", {corner['res']} R and C" if "res" in corner else ""
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C{rc})"


def render(rows, corners, runs, commit):
    names = [corner["name"] for corner in corners]
    errors = sorted({(bench, corner, run.error) for (bench, corner), run in runs.items() if run.state == "crashed"},
                    key=lambda item: (BENCHES.index(item[0]), names.index(item[1])))
    marks = {}
    for bench, corner, error in errors:
        marks.setdefault(error, chr(ord("a") + len(marks)))

    def listed(group):
        texts = [corner_text(corner) for corner in group]
        return texts[0] if len(texts) == 1 else ", ".join(texts[:-1]) + " and " + texts[-1]

    def names_text(items):
        return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]

    # benches grouped by the corners they were planned at
    groups = {}
    for bench in BENCHES:
        planned = tuple(name for name in names if (bench, name) in runs and runs[(bench, name)].state != "not planned")
        if planned:
            groups.setdefault(planned, []).append(bench)
    scope = []
    for planned, benches in groups.items():
        group = [corner for corner in corners if corner["name"] in planned]
        plural = len(benches) > 1
        scope.append(f"The {names_text(benches)} bench{'es' if plural else ''} run{'' if plural else 's'} "
                     f"at {listed(group)}.")
    scope = " ".join(scope)
    lines = [
        "# Crossings",
        "",
        f"Generated by `make crossings` (`{COMMAND}`) from the runs of commit {commit}. "
        "Edit the generator, not this file.",
        "",
        "Each bench is run once at the crossings of the specification's supply and temperature ranges with the "
        "process, resistor and capacitor corners and at the skewed process corners, with "
        "`signoff sim signoff/sweeps/crossings.toml BENCH --corner CORNER --samples 0`. " + scope,
        "",
        "The ring is drawn and extracted in every bench that holds it, and the other blocks are schematics. "
        "The model bench's figures come from the loop model with parameters that it measures on those blocks at "
        "the same crossing. The sweep's configuration includes `signoff/dorac.toml`, so signoff judges every row "
        "at each crossing, and each figure with its verdict is the worst value that signoff read from the run, so "
        "the model bench's rows hold the worst N from 8 to 16. The pump bench runs the nominal circuit alone, so "
        "the spur row, which signoff holds over mismatch samples, is not judged here and the bench's nominal "
        "figure is shown. Stretch rows and rows held at tt alone are left out.",
        "",
        "| Row | Limit | " + " | ".join(names) + " | Source |",
        "|---" * (len(names) + 3) + "|",
    ]
    for row in sorted(rows, key=lambda row: BENCHES.index(row.bench)):
        cells = [cell(row, runs[(row.bench, name)], marks) for name in names]
        lines.append(f"| {row.name} | {limit_text(row)} | " + " | ".join(cells) + f" | {SOURCES[row.bench]} |")
    if errors:
        lines += ["", "Runs that crashed, with the first line of the error:", ""]
        for bench, corner, error in errors:
            lines.append(f"- ({marks[error]}) {bench} at {corner}: `{error}`")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python -m dorac.crossings_table BUILD_FOLDER OUTPUT", file=sys.stderr)
        return 2
    build, output = Path(argv[1]), Path(argv[2])
    try:
        rows = read_rows([ROOT / path for path in LIMITS])
        corners = read_corners(ROOT / SWEEP)
        commit_file = build / "commit"
        if not commit_file.is_file():
            raise TableError(f"{commit_file} not found")
        commit = commit_file.read_text().strip()
        planned = read_planned(build / "planned")
    except TableError as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 1

    runs = {}
    for bench in BENCHES:
        for corner in corners:
            if (bench, corner["name"]) in planned:
                runs[(bench, corner["name"])] = read_run(build / f"{bench}_{corner['name']}", bench, corner["name"])
            else:
                runs[(bench, corner["name"])] = Run("not planned")
    output.write_text(render(rows, corners, runs, commit))

    # the table is written in full first, so a crash or a missing figure is on record before the exit
    failed = [key for key, run in runs.items() if run.state not in ("ran", "not planned")]
    missing = [(row.name, name) for row in rows for name in (c["name"] for c in corners)
               if runs[(row.bench, name)].state == "ran" and not has_figure(row, runs[(row.bench, name)])]
    for bench, corner in failed:
        print(f"crossings table: {bench} at {corner} {runs[(bench, corner)].state}", file=sys.stderr)
    for name, corner in missing:
        print(f"crossings table: {name} has no figure at {corner}", file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
