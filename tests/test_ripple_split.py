import numpy as np
import pytest

from dorac import loop, ripple_split
from dorac.spice import SimulationError


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype=np.float64).tobytes())


def lead_in_rows(count=200, stop=60e-9):
    t = np.linspace(0, stop, count)
    raw = np.full(count, 1.71)
    vcp = 1.71 - 0.035 + 0.002 * np.sin(2 * np.pi * 50e6 * t)
    vdiv = np.where(t > stop - loop.T_REF_S, 1.71 - 0.025, 1.0)
    return np.column_stack([t, raw, vcp, raw, vdiv])


RAIL_NAMES = ["time", "v(vdd_cp)", "v(xdut.xcore.vcp)", "v(vdd_div)", "v(xdut.vdiv)"]


def test_rail_drops_over_the_last_reference_period(tmp_path):
    write_raw(tmp_path / "lead_in.raw", RAIL_NAMES, lead_in_rows())
    drops = ripple_split.rail_drops(tmp_path / "lead_in.raw")
    assert drops["vcp"] == pytest.approx(0.035, abs=0.3e-3)
    assert drops["vdiv"] == pytest.approx(0.025, abs=1e-6)


def test_rail_drops_refuse(tmp_path):
    with pytest.raises(SimulationError):
        ripple_split.rail_drops(tmp_path / "missing.raw")
    write_raw(tmp_path / "short.raw", RAIL_NAMES[:-1], lead_in_rows()[:, :-1])
    with pytest.raises(SimulationError):
        ripple_split.rail_drops(tmp_path / "short.raw")
    write_raw(tmp_path / "few.raw", RAIL_NAMES, lead_in_rows(count=5))
    with pytest.raises(SimulationError):
        ripple_split.rail_drops(tmp_path / "few.raw")


def square_rail(start, stop=200e-9, step=5e-12):
    t = np.arange(0, stop, step)
    ripple = np.where(t < start, 0.0, 0.025 * np.sign(np.sin(2 * np.pi * 80e6 * (t - start) + 1e-9)))
    return t, 1.71 + ripple


def test_ripple_start_found():
    t, rail = square_rail(37.3e-9)
    assert ripple_split.ripple_start(t, rail) == pytest.approx(37.3e-9, abs=10e-12)


def test_ripple_start_refuses():
    t, rail = square_rail(37.3e-9)
    with pytest.raises(ValueError):
        ripple_split.ripple_start(t, np.full(len(t), 1.71))
    with pytest.raises(ValueError):
        ripple_split.ripple_start(t, rail[:-1])
    with pytest.raises(ValueError):
        ripple_split.ripple_start(t[:1], rail[:1])


def test_runs_and_supplies():
    assert ripple_split.RUNS[:2] == ("all", "control")
    assert set(ripple_split.RUNS[2:]) == set(loop.SUPPLY_GROUPS) == set(ripple_split.BUDGET_PS)
    assert ripple_split.rippled_supplies("control") == ()
    assert ripple_split.rippled_supplies("all") == loop.RIPPLED
    assert ripple_split.rippled_supplies("pump") == ("cp",)
    grouped = [name for supplies in loop.SUPPLY_GROUPS.values() for name in supplies]
    assert sorted(grouped) == sorted(loop.RIPPLED)
    with pytest.raises(KeyError):
        ripple_split.rippled_supplies("ring")


def test_grid_edges_follow_the_sector_supply():
    t = np.linspace(0, 10e-9, 10001)
    rail = 1.8 + 0.2 * (t > 5e-9)
    grid = np.clip(1.9 * ((t * 800e6) % 1), 0, 1.9)
    waves = {"time": t, "v(grid)": grid, "v(rail)": rail}
    quiet = ripple_split.grid_edges(waves, "pump", 1.8)
    rippled = ripple_split.grid_edges(waves, "sector", 1.8)
    late = quiet > 5.1e-9
    assert len(quiet) == len(rippled)
    assert np.all(rippled[late] - quiet[late] == pytest.approx(0.1 / (1.9 * 800e6), rel=0.01))
    assert np.all(rippled[~late] == pytest.approx(quiet[~late], abs=1e-15))


FIGURES = {"pump_share_ps": 0.62, "sector_share_ps": 6.1, "all_share_ps": 7.9, "all_dj_pp_ps": 8.4,
           "control_dj_pp_ps": 1.3, "vcp_drop_mv": 41.0}


def test_table_marks_budgets_and_missing_figures():
    text = ripple_split.table(FIGURES, "ss")
    assert "`make ripple-split`" in text and "at ss" in text
    assert "| pump | `cp` | 0.62 | 1 | yes |" in text
    assert "| sector buffer, coil switches and local buffers | `sbuf`, `sbuf_vclkf`, `coilsw`, `local` | 6.10 | 5.5 | no |" in text
    assert "| regulator and bias | `reg`, `bias` | missing | 1.5 | missing |" in text
    assert "| every supply rippled, minus the control | 7.90 ps |" in text
    assert "| control, `ripple_free_dj_ps` as the loop bench reads it, no supply rippled | 1.30 ps |" in text
    assert "(`vdiv`) in the lead-in run | missing |" in text


def test_main_reads_the_command_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("run rest failed: ngspice exited 1\npump_share_ps = 0.62\nlock_ripple_cpu_s = 700.1\n"
                   "ripple run reference edge 0: phase error      3.1 ps\n")
    assert ripple_split.main(["x", str(log), "ss", str(tmp_path / "table.md")]) == 0
    text = (tmp_path / "table.md").read_text()
    assert "| pump | `cp` | 0.62 | 1 | yes |" in text
    assert "| filter, DAC, level shifter rail and logic | `lpf`, `dac`, `vclkf`, `logic` | missing |" in text
    assert ripple_split.main(["x", str(log)]) == 2
    assert ripple_split.main(["x", str(log), "ss", str(tmp_path / "named.md"), "signoff sim X"]) == 0
    assert "generated by `signoff sim X`" in (tmp_path / "named.md").read_text()
    assert ripple_split.main(["x", str(tmp_path / "none.log"), "ss", str(tmp_path / "empty.md")]) == 0
    assert (tmp_path / "empty.md").read_text().count("missing") >= 10
