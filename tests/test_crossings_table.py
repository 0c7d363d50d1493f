import pytest

from dorac import crossings_table
from dorac.crossings_table import Row, Run, TableError

CORNERS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
]

LIMITS = """
[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"

[[spec]]
name = "relock_stretch"
figure = "model.relock_us"
max = 1.0
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14

[[spec]]
name = "static_offset"
figure = "pump.static_offset_ps"
min = -10
max = 10
unit = "ps"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""


def write_run(folder, bench, corner, command, status=0, rows=""):
    run = folder / f"{bench}_{corner}"
    log = run / "spec" / bench / corner
    log.mkdir(parents=True)
    (log / "command.log").write_text(command)
    (folder / f"{bench}_{corner}.log").write_text(f"{bench} {corner}: summary\n{rows}exit status {status}\n")
    return run


def test_rows_are_the_judged_rows_of_crossing_benches(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    rows = crossings_table.read_rows([path])
    assert [row.name for row in rows] == ["phase_margin", "power", "static_offset"]
    assert (rows[2].bench, rows[2].figure, rows[2].minimum, rows[2].maximum) == ("pump", "static_offset_ps", -10, 10)


def test_rows_refuse_missing_file_and_row_without_limit(tmp_path):
    with pytest.raises(TableError):
        crossings_table.read_rows([tmp_path / "absent.toml"])
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "fmax"\nfigure = "ring.fmax_mhz"\n')
    with pytest.raises(TableError):
        crossings_table.read_rows([path])


def test_limit_text():
    assert crossings_table.limit_text(Row("a", "ring", "f", minimum=800, unit="MHz")) == "800 or more MHz"
    assert crossings_table.limit_text(Row("a", "pump", "o", minimum=-10, maximum=10, unit="ps")) == "-10 to 10 ps"


def test_run_takes_signoffs_verdicts_and_every_printed_figure(tmp_path):
    text = "band 0 MHz 442.0 604.7\nphase_margin_deg = 60.05\nrelock_us = 1.46\nphase_margin_deg = 52.5\n"
    rows = ("row phase_margin, missed on the schematic: 52.5 deg (at least 55) at ss_cold; 2 values from 52.5 "
            "to 60.05, 1 outside\nrow relock, met on the schematic: 1.46 us (at most 2) at ss_cold\n")
    run = crossings_table.read_run(write_run(tmp_path, "model", "ss_cold", text, status=1, rows=rows),
                                   "model", "ss_cold")
    assert run.state == "ran"
    assert run.figures == {"phase_margin_deg": [60.05, 52.5], "relock_us": [1.46]}
    assert run.verdicts == {"phase_margin": (52.5, "missed"), "relock": (1.46, "met")}


def test_crashed_run_gives_its_first_error_line(tmp_path):
    text = ("Traceback (most recent call last):\n  File \"x.py\"\n"
            "dorac.spice.SimulationError: read window holds too few samples\nError: later\n")
    rows = "row phase_margin, not measured: 1 of 1 runs gave no value\n"
    for status, lines in ((1, ""), (1, rows), (0, rows)):
        folder = tmp_path / str(len(lines) + status)
        folder.mkdir()
        run = crossings_table.read_run(write_run(folder, "model", "ss_cold", text, status, lines), "model", "ss_cold")
        assert run.state == "crashed"
        assert run.error == "dorac.spice.SimulationError: read window holds too few samples"


def test_run_without_log_or_exit_status_is_not_a_pass(tmp_path):
    assert crossings_table.read_run(tmp_path / "ring_ss_cold", "ring", "ss_cold").state == "not run"
    (tmp_path / "ring_ss_cold.log").write_text("ring ss_cold: fmin_mhz=128.7\n")
    assert crossings_table.read_run(tmp_path / "ring_ss_cold", "ring", "ss_cold").state == "crashed"


def test_cells_show_signoffs_verdict_missing_figure_and_crash():
    row = Row("phase_margin", "model", "phase_margin_deg", minimum=55, unit="deg")
    assert crossings_table.cell(row, Run("ran", {}, {"phase_margin": (50.8, "missed")}), {}) == "50.8 missed"
    assert crossings_table.cell(row, Run("ran", {}, {"phase_margin": (60.05, "met")}), {}) == "60.05 met"
    assert crossings_table.cell(row, Run("ran", {"phase_margin_deg": [50.8]}, {}), {}) == "missing"
    assert crossings_table.cell(row, Run("crashed", error="boom"), {"boom": "a"}) == "crashed (a)"


def test_sampled_row_shows_the_nominal_figure_unjudged():
    row = Row("spur", "pump", "spur_dbc", maximum=-35, unit="dBc", sampled=True)
    assert crossings_table.cell(row, Run("ran", {"spur_dbc": [-51.6, -58.9]}), {}) == "-51.6 nominal, not judged"
    assert crossings_table.cell(row, Run("ran", {}), {}) == "missing"


def test_render_lists_crashes_under_the_table():
    rows = [Row("phase_margin", "model", "phase_margin_deg", minimum=55, unit="deg")]
    runs = {("model", "ss_cold"): Run("ran", {}, {"phase_margin": (61.3, "met")}),
            ("model", "ff_hot_low"): Run("crashed", error="Error: timestep too small")}
    text = crossings_table.render(rows, CORNERS, runs, "abc1234")
    assert "| phase_margin | 55 or more deg | 61.3 met | crashed (a) |" in text
    assert "- (a) model at ff_hot_low: `Error: timestep too small`" in text
    assert "commit abc1234" in text


def model_build(tmp_path, monkeypatch):
    """a sweep of CORNERS and the LIMITS rows for the model bench alone, and an empty build folder"""
    monkeypatch.setattr(crossings_table, "BENCHES", ("model",))
    monkeypatch.setattr(crossings_table, "LIMITS", (str(tmp_path / "limits.toml"),))
    monkeypatch.setattr(crossings_table, "SWEEP", str(tmp_path / "sweep.toml"))
    (tmp_path / "limits.toml").write_text(LIMITS)
    sweep = "".join(f'[[corner]]\nname = "{c["name"]}"\nprocess = "{c["process"]}"\nvdd = {c["vdd"]}\n'
                    f'temp = {c["temp"]}\n' for c in CORNERS)
    (tmp_path / "sweep.toml").write_text(sweep)
    build = tmp_path / "build"
    build.mkdir()
    (build / "commit").write_text("abc1234\n")
    return build


def test_main_writes_the_table_and_fails_on_a_missing_figure(tmp_path, monkeypatch):
    build = model_build(tmp_path, monkeypatch)
    (build / "planned").write_text("model_ss_cold model_ff_hot_low\n")
    missed = "row phase_margin, missed on the schematic: 50.8 deg (at least 55) at ss_cold\n"
    write_run(build, "model", "ss_cold", "phase_margin_deg = 50.8\n", status=1, rows=missed)
    write_run(build, "model", "ff_hot_low", "relock_us = 1.2\n")
    output = tmp_path / "crossings.md"
    assert crossings_table.main(["crossings_table", str(build), str(output)]) == 1
    text = output.read_text()
    assert "| phase_margin | 55 or more deg | 50.8 missed | missing |" in text
    run_log = build / "model_ff_hot_low.log"
    run_log.write_text("row phase_margin, met on the schematic: 58 deg (at least 55) at ff_hot_low\nexit status 0\n")
    assert crossings_table.main(["crossings_table", str(build), str(output)]) == 0


def test_planned_runs_are_read_and_refuse_other_names(tmp_path):
    path = tmp_path / "planned"
    path.write_text("pump_sf_hot ring_ss_cold\n")
    assert crossings_table.read_planned(path) == {("pump", "sf_hot"), ("ring", "ss_cold")}
    path.write_text("lab_ss_cold\n")
    with pytest.raises(TableError):
        crossings_table.read_planned(path)
    with pytest.raises(TableError):
        crossings_table.read_planned(tmp_path / "absent")


def test_each_bench_names_its_corners_and_its_other_cells_say_so():
    corners = CORNERS + [{"name": "fs_hot", "process": "fs", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"}]
    rows = [Row("phase_margin", "model", "phase_margin_deg", minimum=55, unit="deg"),
            Row("static_offset", "pump", "static_offset_ps", minimum=-10, maximum=10, unit="ps")]
    met = {"phase_margin": (60.0, "met"), "static_offset": (1.0, "met")}
    runs = {(bench, corner["name"]): Run("ran", {}, met) for bench in ("model", "pump") for corner in corners}
    runs[("model", "fs_hot")] = Run("not planned")
    text = crossings_table.render(rows, corners, runs, "abc1234")
    assert ("The pump bench runs at ss_cold (ss, 1.71 V, -40 C, high R and C), ff_hot_low (ff, 1.71 V, 125 C, "
            "low R and C) and fs_hot (fs, 1.71 V, 125 C, high R and C).") in text
    assert "The model bench runs at ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot_low" in text
    assert "| phase_margin | 55 or more deg | 60 met | 60 met | not run at this corner |" in text
    assert "| static_offset | -10 to 10 ps | 1 met | 1 met | 1 met |" in text


def test_main_does_not_fail_on_a_run_that_was_not_planned(tmp_path, monkeypatch):
    build = model_build(tmp_path, monkeypatch)
    (build / "planned").write_text("model_ss_cold\n")
    met = "row phase_margin, met on the schematic: 58 deg (at least 55) at ss_cold\n"
    write_run(build, "model", "ss_cold", "phase_margin_deg = 58\n", rows=met)
    output = tmp_path / "crossings.md"
    assert crossings_table.main(["crossings_table", str(build), str(output)]) == 0
    assert "not run at this corner" in output.read_text()
    (build / "planned").write_text("model_ss_cold model_ff_hot_low\n")
    assert crossings_table.main(["crossings_table", str(build), str(output)]) == 1
