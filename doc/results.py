import argparse
import csv
import fnmatch
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
COMMAND = ".venv/bin/python doc/results.py {folder}"

CONFIGURATIONS = {
    "dorac": {"limits": "signoff/dorac.limits.toml", "project": "signoff/dorac.toml"},
    "ring": {"limits": "signoff/ring.limits.toml", "project": "signoff/ring.toml"},
}

SCHEMATIC_RING = "extracted ring, the other blocks schematic"
RING_CHAIN = "extracted ring with the schematic regulator and level shifter"
SETTLING = ("loop bench settling run, behavioural oscillator and dividers fitted to the extracted ring, "
            "the other blocks schematic")

BENCH_SOURCES = {
    ("dorac", "ring"): f"ring bench, {RING_CHAIN}",
    ("dorac", "pump"): f"pump bench, {SCHEMATIC_RING}",
    ("dorac", "sector"): "sector bench, schematic",
    ("dorac", "dividers"): "dividers bench, schematic with no ring",
    ("dorac", "model"): "model bench, model",
    ("dorac", "loop"): f"loop bench, {SCHEMATIC_RING}",
    ("dorac", "logic"): "logic bench, RTL around the model",
    ("dorac", "flow"): "flow bench, routed logic",
    ("ring", "ring"): "ring alone bench, extracted ring",
}

ROW_SOURCES = {
    "spur": ("pump bench, lock-run ripple of the PFD, pump, filter and DAC schematics through the gain of the "
             f"{RING_CHAIN}, worst N, at tt the worst mismatch sample"),
    "buffer_current": "sector bench, schematic, worst coil Q of 10 to 12",
    "buffer_current_stretch": "sector bench, schematic, worst coil Q of 10 to 12",
    "swing_resonant": "sector bench, schematic, worst coil Q of 10 to 12",
    "swing_bypass": "sector bench, schematic, worst coil Q of 10 to 12",
    "bandwidth_low": "model bench, model, worst N",
    "bandwidth_high": "model bench, model, worst N",
    "phase_margin": "model bench, model, worst N",
    "relock": "model bench, model, worst N",
    "relock_stretch": "model bench, model, worst N",
    "jitter": "model bench, model estimate from .noise and the ring's impulse sensitivity",
    "lock_typical": SETTLING,
    "lock": SETTLING,
    "model_agreement": f"loop bench step run, {SCHEMATIC_RING}, against the model",
    "loop_count": f"loop bench step run, {SCHEMATIC_RING}",
    "loop_correction": f"loop bench step run, {SCHEMATIC_RING}",
    "deterministic_jitter": f"loop bench ripple run, {SCHEMATIC_RING}",
    "ripple_free_jitter": f"loop bench ripple-free control run, {SCHEMATIC_RING}",
    "power": f"loop bench ripple-free control run, {SCHEMATIC_RING}",
    "logic_reset": "logic bench reset test, RTL",
    "logic_reset_values": "logic bench reset test, RTL",
    "static_offset": ("pump bench charge runs, PFD, pump, filter and DAC schematics with divm's fb stage and the "
                      "dividers' load on the PFD's rail, no ring"),
    "divider_speed_margin": f"dividers bench, divider schematics against the fastest frequency of the {RING_CHAIN}",
}

LOGIC_POWER = "flow.power_estimate_mw"

N_VALUES = range(8, 17)
LOOP_FIGURES = (
    ("crossover (MHz)", "bandwidth_n{n}_mhz"),
    ("closed-loop bandwidth (MHz)", "closed_loop_bw_n{n}_mhz"),
    ("peaking (dB)", "peaking_n{n}_db"),
    ("phase margin (deg)", "phase_margin_n{n}_deg"),
)

POWER_ROWS = (
    ("PLL, every cell but the sector buffer", "resonant, 800 MHz", "loop", "power_mw", "mW", "loop bench control run"),
    ("PLL with the sector buffer", "resonant, 800 MHz", "loop", "power_with_sector_buffer_mw", "mW",
     "loop bench control run"),
    ("ring and level shifter", "800 MHz", "ring", "ring_ls_power_mw", "mW", "ring bench"),
    ("regulator with the ring's drop", "800 MHz", "ring", "reg_power_mw", "mW", "ring bench"),
    ("bias", "800 MHz", "ring", "bias_power_mw", "mW", "ring bench"),
    ("charge pump", "locked at vctrl 1.05 V", "pump", "cp_power_mw", "mW", "pump bench lock run"),
    ("PFD", "50 MHz reference", "dividers", "pfd_power_uw", "uW", "dividers bench, scaled from 333 MHz"),
    ("div23", "N = 16, 1 GHz input", "dividers", "div23_power_n16_uw", "uW", "dividers bench count run"),
    ("divm", "N = 16, 1 GHz input", "dividers", "divm_power_n16_uw", "uW", "dividers bench count run"),
    ("sector buffer supply current", "resonant, 700 MHz", "sector", "sbuf_current_resonant_ma", "mA",
     "sector bench"),
    ("sector buffer supply current", "bypass, 700 MHz", "sector", "sbuf_current_bypass_ma", "mA", "sector bench"),
    ("sector buffer supply current", "bypass, 500 MHz", "sector", "sbuf_current_bypass_500_ma", "mA",
     "sector bench"),
    ("coil branches", "resonant, 700 MHz", "sector", "coil_power_resonant_mw", "mW", "sector bench"),
    ("coil branches", "bypass, 700 MHz", "sector", "coil_power_bypass_mw", "mW", "sector bench"),
    ("coil branches", "bypass, 500 MHz", "sector", "coil_power_bypass_500_mw", "mW", "sector bench"),
)

AREA_ROWS = (
    ("ring with its band bank", "ring", "ring.area_um2", "drawn layout, ring configuration"),
    ("control logic", "dorac", "flow.area_um2", "routed logic, flow bench"),
)

STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed) ")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class ResultsError(Exception):
    pass


def read_rows(path, origin):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path} not found") from None
    rows = []
    for spec in data.get("spec", []):
        for key in ("name", "figure"):
            if key not in spec:
                raise ResultsError(f"{path}: a [[spec]] row has no {key}")
        rows.append({**spec, "origin": origin})
    return rows


def configuration_rows(root, name):
    paths = CONFIGURATIONS[name]
    limits = read_rows(root / paths["limits"], "specification")
    project = read_rows(root / paths["project"], "project")
    if not limits:
        raise ResultsError(f"{paths['limits']} holds no row")
    return limits + project


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ResultsError(f"{path} not found") from None
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


def is_pending(keys, configuration, row):
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(configuration, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return True
    return False


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path} not found") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} is not JSON: {error}") from None
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ResultsError(f"{path} has no spec check with items")
    if "verdict" not in report:
        raise ResultsError(f"{path} has no verdict")
    statuses = {}
    for item in spec["items"]:
        if "name" not in item or "status" not in item:
            raise ResultsError(f"{path}: a spec item has no name or status")
        statuses[item["name"]] = item["status"]

    # stretch rows gate nothing, so the report gives them as notes rather than items
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            statuses[match.group(1)] = "pass" if match.group(2) == "met" else "fail"
    return report["verdict"], statuses


def read_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResultsError(f"{path} not found") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ResultsError(f"{path} has no row, where and value columns")
    values = {}
    for line_number, record in enumerate(reader, start=2):
        corner = corner_of(record["where"])
        if corner is None:
            raise ResultsError(f"{path} line {line_number}: no corner in '{record['where']}'")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ResultsError(f"{path} line {line_number}: value '{record['value']}' is not a number") from None
        values.setdefault((record["row"], corner), []).append(value)
    return values


def corner_of(where):
    match = re.match(r"[A-Za-z0-9_]+", where or "")
    return match.group(0) if match else None


def read_figures(folder, bench, corner):
    """figures that a command bench printed at one corner"""
    path = folder / "spec" / bench / corner / "command.log"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ResultsError(f"{path} not found") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ResultsError(f"{path}: '{line}' is not a number") from None
    if not figures:
        raise ResultsError(f"{path} holds no figure")
    return figures


def worst(values, row):
    """the value furthest past, or nearest to, the row's bounds"""
    low, high = row.get("min"), row.get("max")

    def badness(value):
        return max(value - high if high is not None else -float("inf"),
                   low - value if low is not None else -float("inf"))
    return max(values, key=badness)


def number(value):
    if value is None:
        return "missing"
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"exactly {number(low)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    raise ResultsError(f"row {row['name']} has neither min nor max")


def source(configuration, row):
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if (configuration, bench) not in BENCH_SOURCES:
        raise ResultsError(f"row {row['name']} comes from the bench {bench}, which doc/results.py does not know")
    return BENCH_SOURCES[(configuration, bench)]


def status_text(row, status, pending):
    if status is None:
        raise ResultsError(f"the report holds no spec item for row {row['name']}")
    if status not in ("pass", "fail", "error", "n/a"):
        raise ResultsError(f"row {row['name']} has the status '{status}', which doc/results.py does not read")
    if status == "n/a":
        return "not judged"
    met = status == "pass"
    if row.get("stretch"):
        return "met (stretch)" if met else "missed (stretch)"
    if met:
        return "met"
    return "pending" if pending else "missed"


def electrical_rows(folders, root, pending_keys):
    lines = []
    verdicts = {}
    for name in CONFIGURATIONS:
        folder = folders[name]
        if not folder.is_dir():
            raise ResultsError(f"{folder} is not a folder")
        verdicts[name], statuses = read_report(folder)
        values = read_values(folder)
        for row in configuration_rows(root, name):
            judged = row.get("corners", CORNERS)
            cells = []
            for corner in CORNERS:
                if corner not in judged:
                    cells.append("n/a")
                    continue
                found = values.get((row["name"], corner))
                if found:
                    cells.append(number(worst(found, row)))
                elif row.get("samples"):
                    cells.append(nominal(folder, row, corner))
                else:
                    cells.append("missing")
            status = status_text(row, statuses.get(row["name"]), is_pending(pending_keys, name, row["name"]))
            text = source(name, row)
            if (name, row["figure"]) == ("dorac", "loop.power_mw"):
                text += with_logic(folder, values.get((row["name"], "tt")), row)
            lines.append([row["name"], row["origin"], limit_text(row), *cells, status, text])
    return lines, verdicts


def with_logic(folder, found, row):
    """PLL power at tt with the flow bench's estimate for the control logic added"""
    logic = single_figure(folder, LOGIC_POWER)
    if not found or logic is None:
        return ", with the control logic's estimate missing"
    return f", {number(worst(found, row) + logic)} mW at tt with the control logic's estimated {number(logic)} mW"


def nominal(folder, row, corner):
    """a sampled row is judged on the samples alone, so elsewhere the bench's own nominal figure is shown"""
    bench, figure = row["figure"].split(".", 1)
    value = read_figures(folder, bench, corner).get(figure)
    return f"{number(value)} (nominal)" if value is not None else "missing"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def run_sentence(label, verdicts):
    verdict = ", ".join(f"`signoff/{name}.toml` SIGNOFF {verdict}" for name, verdict in verdicts.items())
    return f"{label} ({verdict})"


def electrical_block(folders, root, pending_keys, label, command):
    lines, verdicts = electrical_rows(folders, root, pending_keys)
    text = (f"This table is generated by `{command}` from {run_sentence(label, verdicts)}. "
            "Each corner gives the worst value of the row at that corner. A figure that the run did not produce "
            "is shown as missing, and n/a marks a corner at which the row is not judged. A row held over mismatch samples "
            "is judged on the samples alone, and at the other corners the bench's nominal figure is shown as printed.")
    header = ["Row", "Set by", "Limit", "tt", "ss", "ff", "Status", "Source"]
    return text + "\n\n" + table(header, lines), verdicts


def loop_block(folder, label, command):
    parts = [f"These tables are generated by `{command}` from the model bench's figures in {label}. "
             "The crossover is the open-loop unity-gain frequency and the closed-loop bandwidth is the -3 dB "
             "frequency of the closed-loop response, both at the codes that calibration chose for that N."]
    for corner in CORNERS:
        figures = read_figures(folder, "model", corner)
        lines = []
        for n in N_VALUES:
            mode = "resonant" if n >= 12 else "bypass"
            lines.append([n, f"{n * 50}", mode] + [number(figures.get(key.format(n=n))) for _, key in LOOP_FIGURES])
        header = ["N", "output (MHz)", "mode"] + [title for title, _ in LOOP_FIGURES]
        parts.append(f"At {corner}:\n\n" + table(header, lines))
    return "\n\n".join(parts)


def power_block(folder, label, command):
    figures = {(bench, corner): read_figures(folder, bench, corner)
               for bench in ("loop", "ring", "pump", "dividers", "sector") for corner in CORNERS}
    lines = []
    for block, mode, bench, key, unit, run in POWER_ROWS:
        cells = [number(figures[(bench, corner)].get(key)) for corner in CORNERS]
        lines.append([block, mode, f"`{bench}.{key}`", unit, *cells, run])
    with_buffer = [figures[("loop", c)].get("power_with_sector_buffer_mw") for c in CORNERS]
    without = [figures[("loop", c)].get("power_mw") for c in CORNERS]
    share = [number(a - b) if a is not None and b is not None else "missing" for a, b in zip(with_buffer, without)]
    lines.insert(2, ["sector buffer", "resonant, 800 MHz", "difference of the two rows above", "mW", *share,
                     "loop bench control run"])

    # the flow gives one estimate for the logic, added at every corner
    logic = single_figure(folder, LOGIC_POWER)
    total = [number(pll + logic) if pll is not None and logic is not None else "missing" for pll in without]
    lines.insert(3, ["control logic, estimate", "every clock at its constrained frequency", f"`{LOGIC_POWER}`", "mW",
                     *[number(logic)] * len(CORNERS), "flow bench, power report of the routed logic at ff_n40C_1v95"])
    lines.insert(4, ["PLL with the control logic, estimate", "resonant, 800 MHz",
                     f"`loop.power_mw` plus `{LOGIC_POWER}`", "mW", *total, "loop bench control run and flow bench"])
    bands = ", ".join(f"{number(figures[('loop', c)].get('preset_band'))} at {c}" for c in CORNERS)
    text = (f"This table is generated by `{command}` from {label}. "
            "The loop bench reads power over the judged window of its ripple-free control run at N = 16, five "
            "reference periods in lock with the PFD comparing, the ring bench at its 800 MHz point and the pump bench "
            "in lock. The loop bench locks at the codes that the model's calibration chooses, not at the logic's: "
            f"in this run it is at N = 16 in band {bands} (`loop.preset_band`). Where the logic chooses another "
            "band (Loop dynamics gives both at every N), the logic's is the next slower one, which needs a higher "
            "vctrl and vreg for the same frequency, and there the ring, on the higher vreg with more of its bank "
            "switched in, draws more current than in the bench's band. No bench has read the PLL power at the "
            "logic's codes. "
            "The control logic's power is the flow bench's estimate at ff_n40C_1v95 with every clock at its "
            "constrained frequency, which overstates the locked logic, and the same figure is added at every corner. "
            "The dividers bench scales the PFD's power from its 333 MHz deck to the reference and reads the dividers "
            "at a 1 GHz input. The sector bench gives the sector buffer's current, pre-drivers included, and the "
            "power that the coil branches take from the grid.")
    header = ["Block", "Mode", "Figure", "Unit", "tt", "ss", "ff", "Run"]
    return text + "\n\n" + table(header, lines)


def single_figure(folder, figure):
    """a figure from report.json's figures, else from the bench's command log at tt"""
    report = json.loads((folder / "report.json").read_text())
    for key, value in report.get("figures", {}).items():
        if key == figure or key.endswith("." + figure):
            return float(value)
    bench, name = figure.split(".", 1)
    return read_figures(folder, bench, "tt").get(name)


def area_block(folders, label, command):
    lines = []
    for block, configuration, figure, source in AREA_ROWS:
        value = single_figure(folders[configuration], figure)
        lines.append([block, f"`{figure}`", number(value), source])
    text = f"This table is generated by `{command}` from {label}. Area is reported and is not a limit."
    return text + "\n\n" + table(["Block", "Figure", "Area (um2)", "Source"], lines)


def replace_block(text, name, block, path):
    begin, end = f"<!-- generated {name} -->", f"<!-- end generated {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{path} must hold the markers '{begin}' and '{end}' once each, in that order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def write_documents(folder, root, label, pending_path, targets):
    folders = {name: folder / name for name in CONFIGURATIONS}
    for path in folders.values():
        if not path.is_dir():
            raise ResultsError(f"{path} is not a folder: run signoff first")
    pending_keys = read_pending(pending_path)
    command = COMMAND.format(folder=folder)
    electrical, _ = electrical_block(folders, root, pending_keys, label, command)
    blocks = {
        "electrical": electrical,
        "loop": loop_block(folders["dorac"], label, command),
        "power": power_block(folders["dorac"], label, command),
        "area": area_block(folders, label, command),
    }
    written = {}
    for path, names in targets.items():
        text = path.read_text()
        for name in names:
            text = replace_block(text, name, blocks[name], path)
        written[path] = text
    for path, text in written.items():
        path.write_text(text)
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the results tables of doc/datasheet.md and README.md")
    parser.add_argument("folder", nargs="?", default="build/signoff",
                        help="a signoff output folder holding dorac/ and ring/")
    parser.add_argument("--run", default="the `signoff run` of signoff/dorac.toml and signoff/ring.toml",
                        help="words that name the run, for the text above each table")
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    arguments = parser.parse_args(argv)
    targets = {ROOT / "doc/datasheet.md": ("electrical", "loop", "power", "area"), ROOT / "README.md": ("electrical",)}
    try:
        write_documents(Path(arguments.folder), ROOT, arguments.run, arguments.pending, targets)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
