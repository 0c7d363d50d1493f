import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

LIMITS = """
kind = "models"
[[spec]]
name = "range_high"
figure = "ring.fmax_mhz"
min = 800
unit = "MHz"
[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
unit = "mW"
corners = ["tt"]
reason = "typical only"
[[spec]]
name = "static_offset"
figure = "pump.static_offset_ps"
min = -10
max = 10
unit = "ps"
"""

PROJECT = """
include = ["signoff/dorac.limits.toml"]
[[spec]]
name = "divider_count"
figure = "dividers.count_error"
min = 0
max = 0
"""

RING_LIMITS = """
kind = "analog"
[[spec]]
name = "ring_range_high"
figure = "ring.fmax_mhz"
min = 800
unit = "MHz"
"""

RING_PROJECT = """
include = "signoff/ring.limits.toml"
"""

VALUES = """row,where,value,unit,netlist
range_high,tt,1202.39,MHz,schematic
range_high,ss,942.077,MHz,schematic
power,tt,2.326,mW,schematic
static_offset,tt,7.8,ps,schematic
static_offset,ss,-13.02,ps,schematic
static_offset,ff,25.6,ps,schematic
divider_count,tt,0.0,,schematic
divider_count,ss,0.0,,schematic
divider_count,ff,0.0,,schematic
"""


def report(items, verdict="OPEN"):
    return json.dumps({"verdict": verdict, "figures": {},
                       "checks": {"spec": {"status": "fail", "items": [
                           {"name": name, "status": status, "text": ""} for name, status in items]}}})


def project(tmp_path):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/dorac.limits.toml").write_text(LIMITS)
    (root / "signoff/dorac.toml").write_text(PROJECT)
    (root / "signoff/ring.limits.toml").write_text(RING_LIMITS)
    (root / "signoff/ring.toml").write_text(RING_PROJECT)
    (root / "signoff/pending").write_text("dorac:spec:static_offset   ss and ff over 10 ps\nflow   not built\n")
    return root


def run_folder(tmp_path):
    folder = tmp_path / "signoff"
    dorac = folder / "dorac"
    (dorac / "spec").mkdir(parents=True)
    (dorac / "report.json").write_text(report([("range_high", "pass"), ("power", "pass"),
                                               ("static_offset", "fail"), ("divider_count", "fail")]))
    (dorac / "spec/values.csv").write_text(VALUES)
    write_log(dorac, "flow", "tt", ["area_um2 = 18784", "power_estimate_mw = 2.468"])
    ring = folder / "ring"
    (ring / "spec").mkdir(parents=True)
    (ring / "report.json").write_text(json.dumps({
        "verdict": "PASS", "figures": {"ring.area_um2": 3833.4},
        "checks": {"spec": {"items": [{"name": "ring_range_high", "status": "pass"}]}}}))
    (ring / "spec/values.csv").write_text("row,where,value,unit,netlist\nring_range_high,tt,1203,MHz,layout\n"
                                          "ring_range_high,ss,942.1,MHz,layout\nring_range_high,ff,1531,MHz,layout\n")
    return folder


def write_log(folder, bench, corner, lines):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_electrical_table_from_known_values(tmp_path):
    root = project(tmp_path)
    folder = run_folder(tmp_path)
    keys = results.read_pending(root / "signoff/pending")
    lines, verdicts = results.electrical_rows({"dorac": folder / "dorac", "ring": folder / "ring"}, root, keys)
    assert verdicts == {"dorac": "OPEN", "ring": "PASS"}
    assert lines[0][:7] == ["range_high", "specification", "at least 800 MHz", "1202", "942.1", "missing", "met"]
    assert lines[1][:7] == ["power", "specification", "at most 14 mW", "2.326", "n/a", "n/a", "met"]
    assert lines[1][7].endswith(", 4.794 mW at tt with the control logic's estimated 2.468 mW")
    assert lines[3][7] == "dividers bench, schematic with no ring"
    assert lines[2][:7] == ["static_offset", "specification", "-10 to 10 ps", "7.8", "-13.02", "25.6", "pending"]
    assert lines[3][:7] == ["divider_count", "project", "exactly 0", "0", "0", "0", "missed"]
    assert lines[4][:7] == ["ring_range_high", "specification", "at least 800 MHz", "1203", "942.1", "1531", "met"]
    assert len(lines) == 5


def test_worst_follows_the_bound_in_either_order():
    low = {"name": "a", "min": 800}
    high = {"name": "b", "max": 14}
    both = {"name": "c", "min": -10, "max": 10}
    assert results.worst([900.0, 850.0], low) == 850.0
    assert results.worst([850.0, 900.0], low) == 850.0
    assert results.worst([2.0, 3.0], high) == 3.0
    assert results.worst([3.0, 2.0], high) == 3.0
    assert results.worst([-13.0, 7.0], both) == -13.0
    assert results.worst([7.0, -13.0], both) == -13.0
    assert results.worst([-13.0, 25.6], both) == 25.6


def test_samples_at_a_corner_give_their_worst(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\nspur,tt,-53.5,dBc,schematic\n"
                                            "spur,tt sample 3,-51.9,dBc,schematic\nspur,ss,-51.6,dBc,schematic\n")
    values = results.read_values(folder)
    assert values[("spur", "tt")] == [-53.5, -51.9]
    assert results.worst(values[("spur", "tt")], {"name": "spur", "max": -35}) == -51.9


def test_sampled_row_shows_the_nominal_figure_elsewhere(tmp_path):
    folder = tmp_path / "run"
    write_log(folder, "pump", "ss", ["spur_dbc = -51.5751", "spur_n13_dbc = -51.5751"])
    write_log(folder, "pump", "ff", ["static_offset_ps = 25.6"])
    row = {"name": "spur", "figure": "pump.spur_dbc", "max": -35, "samples": 10}
    assert results.nominal(folder, row, "ss") == "-51.58 (nominal)"
    assert results.nominal(folder, row, "ff") == "missing"


def test_missing_values_file_fails(tmp_path):
    root = project(tmp_path)
    folder = run_folder(tmp_path)
    (folder / "dorac/spec/values.csv").unlink()
    with pytest.raises(results.ResultsError, match="values.csv not found"):
        results.electrical_rows({"dorac": folder / "dorac", "ring": folder / "ring"}, root, [])


def test_garbled_value_fails(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\nspur,tt,nine,dBc,schematic\n")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(folder)


def test_report_without_spec_check_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {}}))
    with pytest.raises(results.ResultsError, match="no spec check"):
        results.read_report(folder)


def test_stretch_rows_read_from_the_notes(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    notes = ["stretch row relock_stretch, missed on the schematic: 1.56 us (at most 1) at ss",
             "stretch row buffer_current_stretch, met on the schematic: 33.0 % (at most 50) at ff",
             "power: the specification sets PLL power at the typical corner"]
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": "relock", "status": "pass"}], "notes": notes}}}))
    verdict, statuses = results.read_report(folder)
    assert statuses == {"relock": "pass", "relock_stretch": "fail", "buffer_current_stretch": "pass"}


def test_row_absent_from_report_fails(tmp_path):
    root = project(tmp_path)
    folder = run_folder(tmp_path)
    (folder / "dorac/report.json").write_text(report([("range_high", "pass"), ("power", "pass")]))
    with pytest.raises(results.ResultsError, match="static_offset"):
        results.electrical_rows({"dorac": folder / "dorac", "ring": folder / "ring"}, root, [])


def test_missing_run_folder_fails(tmp_path):
    root = project(tmp_path)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("<!-- generated electrical -->\n<!-- end generated electrical -->\n")
    with pytest.raises(results.ResultsError, match="not a folder"):
        results.write_documents(tmp_path / "absent", root, "a run", root / "signoff/pending",
                                {datasheet: ("electrical",)})


def test_loop_table_shows_a_missing_figure(tmp_path):
    folder = tmp_path / "dorac"
    for corner in results.CORNERS:
        lines = []
        for n in results.N_VALUES:
            if corner == "ss" and n == 9:
                continue
            lines += [f"bandwidth_n{n}_mhz = {1.5 + n / 100}", f"closed_loop_bw_n{n}_mhz = 3.1",
                      f"peaking_n{n}_db = 1.2", f"phase_margin_n{n}_deg = 58"]
        write_log(folder, "model", corner, ["band 0 MHz 600.0"] + lines)
    text = results.loop_block(folder, "a run", "command")
    assert "| 8 | 400 | bypass | 1.58 | 3.1 | 1.2 | 58 |" in text
    assert "| 16 | 800 | resonant | 1.66 | 3.1 | 1.2 | 58 |" in text
    at_ss = text.split("At ss:")[1].split("At ff:")[0]
    assert "| 9 | 450 | bypass | missing | missing | missing | missing |" in at_ss


def test_loop_table_fails_without_a_corner_log(tmp_path):
    folder = tmp_path / "dorac"
    write_log(folder, "model", "tt", ["bandwidth_n8_mhz = 1.8"])
    with pytest.raises(results.ResultsError, match="command.log not found"):
        results.loop_block(folder, "a run", "command")


def test_power_table_gives_the_sector_buffer_share(tmp_path):
    folder = tmp_path / "dorac"
    for corner in results.CORNERS:
        write_log(folder, "loop", corner, ["power_mw = 2.5", "power_with_sector_buffer_mw = 19.5"])
        write_log(folder, "ring", corner, ["ring_ls_power_mw = 0.75"])
        write_log(folder, "pump", corner, ["cp_power_mw = 0.26"])
        write_log(folder, "dividers", corner, ["pfd_power_uw = 55.4"])
        write_log(folder, "sector", corner, ["sbuf_current_resonant_ma = 8.46"])
    write_log(folder, "flow", "tt", ["power_estimate_mw = 2.468"])
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}}))
    text = results.power_block(folder, "a run", "command")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows[3].startswith("| sector buffer | resonant, 800 MHz | difference of the two rows above |")
    assert "| control logic, estimate | every clock at its constrained frequency | `flow.power_estimate_mw` | mW | " \
           "2.468 | 2.468 | 2.468 |" in rows[4]
    assert "| PLL with the control logic, estimate | resonant, 800 MHz | `loop.power_mw` plus " \
           "`flow.power_estimate_mw` | mW | 4.968 | 4.968 | 4.968 |" in rows[5]
    assert "| sector buffer | resonant, 800 MHz | difference of the two rows above | mW | 17 | 17 | 17 |" in text
    assert "| `sector.sbuf_current_bypass_ma` | mA | missing | missing | missing |" in text
    assert "| PFD | 50 MHz reference | `dividers.pfd_power_uw` | uW | 55.4 | 55.4 | 55.4 |" in text


def test_power_caption_names_the_loop_benchs_band_at_each_corner(tmp_path):
    folder = tmp_path / "dorac"
    bands = {"tt": ["preset_band = 0"], "ss": [], "ff": ["preset_band = 2"]}
    for corner in results.CORNERS:
        write_log(folder, "loop", corner, ["power_mw = 2.5", *bands[corner]])
        for bench in ("ring", "pump", "dividers", "sector"):
            write_log(folder, bench, corner, ["unread_figure = 1"])
    write_log(folder, "flow", "tt", ["power_estimate_mw = 2.468"])
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}}))
    text = results.power_block(folder, "a run", "command")
    assert "at N = 16 in band 0 at tt, missing at ss, 2 at ff (`loop.preset_band`)" in text


def test_markers_replace_only_their_block(tmp_path):
    text = "before\n<!-- generated area -->\nold\n<!-- end generated area -->\nafter\n"
    new = results.replace_block(text, "area", "new table", "doc")
    assert new == "before\n<!-- generated area -->\nnew table\n<!-- end generated area -->\nafter\n"
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_block("no markers here", "area", "new table", "doc")


def test_every_configured_row_has_a_source():
    for name in results.CONFIGURATIONS:
        for row in results.configuration_rows(ROOT, name):
            assert results.source(name, row)


def test_a_row_of_an_unknown_bench_fails():
    with pytest.raises(results.ResultsError, match="does not know"):
        results.source("dorac", {"name": "wake_time", "figure": "wake.start_ns"})
    assert results.source("dorac", {"name": "setup_new", "figure": "flow.x"}) == "flow bench, routed logic"


def complete_run(tmp_path):
    folder = run_folder(tmp_path)
    dorac = folder / "dorac"
    for corner in results.CORNERS:
        write_log(dorac, "model", corner, [f"bandwidth_n{n}_mhz = 1.9" for n in results.N_VALUES])
        write_log(dorac, "loop", corner, ["power_mw = 2.3", "power_with_sector_buffer_mw = 19.6"])
        write_log(dorac, "ring", corner, ["ring_ls_power_mw = 0.75"])
        write_log(dorac, "pump", corner, ["cp_power_mw = 0.26"])
        write_log(dorac, "dividers", corner, ["pfd_power_uw = 55.4"])
        write_log(dorac, "sector", corner, ["sbuf_current_resonant_ma = 8.46"])
    write_log(dorac, "flow", "tt", ["area_um2 = 12000"])
    return folder


def test_documents_get_every_block(tmp_path):
    root = project(tmp_path)
    folder = complete_run(tmp_path)
    datasheet, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    names = ("electrical", "loop", "power", "area")
    datasheet.write_text("".join(f"## {name}\n<!-- generated {name} -->\nold\n<!-- end generated {name} -->\n"
                                 for name in names))
    readme.write_text("# top\n<!-- generated electrical -->\nold\n<!-- end generated electrical -->\nuse\n")
    results.write_documents(folder, root, "the test run", root / "signoff/pending",
                            {datasheet: names, readme: ("electrical",)})
    text = readme.read_text()
    assert "old" not in text and text.endswith("use\n")
    assert f"`.venv/bin/python doc/results.py {folder}` from the test run" in text
    assert "`signoff/dorac.toml` SIGNOFF OPEN, `signoff/ring.toml` SIGNOFF PASS" in text
    assert "| range_high | specification | at least 800 MHz | 1202 | 942.1 | missing | met |" in text
    sheet = datasheet.read_text()
    assert "old" not in sheet
    assert "| ring with its band bank | `ring.area_um2` | 3833 |" in sheet
    assert "| control logic | `flow.area_um2` | 12000 |" in sheet


def test_a_target_without_markers_leaves_every_file_alone(tmp_path):
    root = project(tmp_path)
    folder = complete_run(tmp_path)
    datasheet, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    datasheet.write_text("<!-- generated electrical -->\nold\n<!-- end generated electrical -->\n")
    readme.write_text("no markers\n")
    with pytest.raises(results.ResultsError, match="markers"):
        results.write_documents(folder, root, "the test run", root / "signoff/pending",
                                {datasheet: ("electrical",), readme: ("electrical",)})
    assert "old" in datasheet.read_text()


def test_an_unknown_item_status_fails():
    with pytest.raises(results.ResultsError, match="does not read"):
        results.status_text({"name": "spur"}, "maybe", False)
    assert results.status_text({"name": "relock_stretch", "stretch": True}, "fail", False) == "missed (stretch)"
    assert results.status_text({"name": "spur"}, "fail", True) == "pending"
