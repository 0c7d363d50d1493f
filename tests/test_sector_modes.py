import importlib.util
import re

import numpy as np
import pytest

from dorac import mode_change, sector, sector_modes
from dorac.sector_resonance import one_of, resonances, shunt_at
from dorac.spice import ROOT, SimulationError

L_COILS = 7.3e-9
C_GRID = 10e-12
C_MID = 100e-12


def sweep(start=10e6, stop=3e9, per_decade=200):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


def series_rlc(f, r, l, c):
    w = 2 * np.pi * f
    return r + 1j * w * l + 1 / (1j * w * c)


def parallel_rlc(f, r, l, c):
    w = 2 * np.pi * f
    return 1 / (1 / r + 1 / (1j * w * l) + 1j * w * c)


# resonances

def test_series_resonance_frequency_impedance_and_q():
    f = sweep()
    found = resonances(f, series_rlc(f, 2.5, L_COILS, C_MID))
    assert [r["kind"] for r in found] == ["series"]
    f0 = 1 / (2 * np.pi * np.sqrt(L_COILS * C_MID))
    assert found[0]["frequency"] == pytest.approx(f0, rel=2e-3)
    assert found[0]["impedance"] == pytest.approx(2.5, rel=1e-2)
    assert found[0]["q"] == pytest.approx(2 * np.pi * f0 * L_COILS / 2.5, rel=1e-2)


def test_parallel_resonance_frequency_impedance_and_q():
    f = sweep()
    found = resonances(f, parallel_rlc(f, 220.0, L_COILS, C_GRID))
    assert [r["kind"] for r in found] == ["parallel"]
    f0 = 1 / (2 * np.pi * np.sqrt(L_COILS * C_GRID))
    assert found[0]["frequency"] == pytest.approx(f0, rel=2e-3)
    assert found[0]["impedance"] == pytest.approx(220.0, rel=1e-2)
    assert found[0]["q"] == pytest.approx(220.0 / (2 * np.pi * f0 * L_COILS), rel=1e-2)


def test_grid_network_gives_decoupling_dip_below_clock_peak():
    f = sweep()
    z = 1 / (2j * np.pi * f * C_GRID + 1 / series_rlc(f, 2.5, L_COILS, C_MID))
    found = resonances(f, z)
    assert [r["kind"] for r in found] == ["series", "parallel"]
    decoupling = one_of(found, "series", 60e6, 300e6)
    clock = one_of(found, "parallel", 300e6, 1.2e9)
    assert decoupling["frequency"] == pytest.approx(1 / (2 * np.pi * np.sqrt(L_COILS * C_MID)), rel=0.01)
    in_series = C_GRID * C_MID / (C_GRID + C_MID)
    assert clock["frequency"] == pytest.approx(1 / (2 * np.pi * np.sqrt(L_COILS * in_series)), rel=0.01)


def test_capacitor_alone_has_no_resonance():
    f = sweep()
    z = 1 / (2j * np.pi * f * C_GRID)
    assert resonances(f, z) == []
    with pytest.raises(SimulationError):
        one_of(resonances(f, z), "parallel", 300e6, 1.2e9)


def test_shallow_bump_is_no_resonance():
    f = sweep()
    z = 12.0 * (1 + 0.02 * np.exp(-np.log(f / 700e6) ** 2 / 0.01))
    assert resonances(f, z) == []


def test_resonance_at_sweep_end_is_left_out():
    f = sweep(stop=400e6)
    assert resonances(f, parallel_rlc(f, 220.0, L_COILS, C_GRID)) == []


@pytest.mark.parametrize("damage", ["nan", "reversed", "short", "shape"])
def test_resonances_refuse_garbled_input(damage):
    f = sweep()
    z = series_rlc(f, 2.5, L_COILS, C_MID)
    if damage == "nan":
        z[40] = np.nan
    elif damage == "reversed":
        f = f[::-1]
    elif damage == "short":
        f, z = f[:3], z[:3]
    else:
        z = z[:-1]
    with pytest.raises(ValueError):
        resonances(f, z)


def test_shunt_reads_capacitance_and_resistance():
    f = sweep()
    z = 1 / (1 / 60.0 + 2j * np.pi * f * 17e-12)
    capacitance, resistance = shunt_at(f, z, 550e6)
    assert capacitance == pytest.approx(17e-12, rel=1e-3)
    assert resistance == pytest.approx(60.0, rel=1e-3)
    with pytest.raises(ValueError):
        shunt_at(f, z, 5e9)


# modes over N

def test_mode_follows_n():
    assert [sector_modes.mode_of(n) for n in (8, 11, 12, 16)] == ["bypass", "bypass", "resonant", "resonant"]
    for n in (7, 17):
        with pytest.raises(ValueError):
            sector_modes.mode_of(n)


def test_divide_ratio_from_environment():
    assert sector_modes.divide_ratio({"SIGNOFF_N": "12"}) == 12
    assert sector_modes.divide_ratio({"SIGNOFF_N": "9.0"}) == 9
    for environment in ({}, {"SIGNOFF_N": ""}, {"SIGNOFF_N": "12.5"}, {"SIGNOFF_N": "twelve"}):
        with pytest.raises(SimulationError):
            sector_modes.divide_ratio(environment)


def test_start_levels_scale_with_frequency_and_mode():
    resonant = sector_modes.start_levels(1.8, "resonant", 700e6)
    assert 1.8 - resonant["xsector.vclk"] == pytest.approx(sector.RESONANT_DROP_V)
    bypass = sector_modes.start_levels(1.8, "bypass", 350e6)
    assert 1.8 - bypass["xsector.vclk"] == pytest.approx(sector.RESONANT_DROP_V * sector.BYPASS_DROP_RATIO / 2)


def test_peak_coil_current_takes_either_coil_and_sign():
    t = np.linspace(0, 5e-9, 501)
    small = 0.01 * np.sin(2 * np.pi * 600e6 * t)
    large = -0.02 * np.abs(np.sin(2 * np.pi * 600e6 * t))
    for first, second in ((small, large), (large, small)):
        waves = {"l.xsector.xcoil1.l1#branch": first, "l.xsector.xcoil2.l1#branch": second}
        assert sector_modes.peak_coil_current(waves) == pytest.approx(0.02, rel=1e-3)


def test_run_names_keeps_every_run():
    class Fake:
        cpu_seconds = 3.0

        def run(self, name, circuit, control, includes=()):
            return name

    recorder = sector_modes.RunNames(Fake())
    recorder.run("first", "", "")
    recorder.run("second", "", "", includes=("sector.spice",))
    assert recorder.names == ["first", "second"]
    assert recorder.cpu_seconds == 3.0


# mode change

def test_schedule_stops_for_twelve_reference_cycles_each_side():
    times = mode_change.schedule(600e6, 550e6)
    assert times["move"] - times["stop"] == pytest.approx(240e-9)
    assert times["restart"] - times["move"] == pytest.approx(240e-9)
    assert times["end"] > times["restart"] + sector.SETTLE_S


def pwl_times(line):
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_clock_source_changes_frequency_at_a_whole_cycle():
    line = mode_change.clock_source([(0, 600e6), (100e-9, 550e6)], 200e-9)
    assert line.startswith("vs_clock s_clock 0 pwl(")
    t, v = pwl_times(line)
    assert np.all(np.diff(t) > 0)
    rises = t[0::4]
    periods = np.diff(rises)
    assert periods[rises[:-1] < 99e-9] == pytest.approx(1 / 600e6, rel=1e-6)
    assert periods[rises[:-1] > 101e-9] == pytest.approx(1 / 550e6, rel=1e-6)
    assert set(np.round(v, 4)) == {0.0, round(sector.VREG, 4)}


def test_replace_source_needs_exactly_one_line():
    deck = "vs_strong s_strong 0 0\nvs_strong2 s 0 1"
    assert mode_change.replace_source(deck, "vs_strong", "new").splitlines() == ["new", "vs_strong2 s 0 1"]
    with pytest.raises(SimulationError):
        mode_change.replace_source(deck, "vs_clock", "new")
    with pytest.raises(SimulationError):
        mode_change.replace_source(deck + "\nvs_strong x 0 1", "vs_strong", "new")


# table of the recorded runs

def table_script():
    spec = importlib.util.spec_from_file_location("modes_sector_table", ROOT / "doc/modes_sector_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, values_text, log_text=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text(values_text)
    if log_text is not None:
        (folder / "spec/sector_modes/tt_n_9.0").mkdir(parents=True)
        (folder / "spec/sector_modes/tt_n_9.0/command.log").write_text(log_text)


def test_table_reads_values_and_failures(tmp_path):
    table = table_script()
    write_run(tmp_path / "good", "row,where,value,unit,netlist\nswing,tt n=9.0,102.9,%,schematic\n")
    assert table.read_run(tmp_path / "good") == ({"swing": (102.9, "schematic")}, None)

    write_run(tmp_path / "bad", "row,where,value,unit,netlist\n", "Traceback\nValueError: N = 7 is outside 8 to 16\n")
    assert table.read_run(tmp_path / "bad") == ({}, "failed: ValueError: N = 7 is outside 8 to 16")

    values, reason = table.read_run(tmp_path / "absent")
    assert values == {} and reason.startswith("not run")


def test_table_refuses_garbled_values(tmp_path):
    table = table_script()
    write_run(tmp_path / "garbled", "row,where,value,unit,netlist\nswing,tt n=9.0,lots,%,schematic\n")
    with pytest.raises(ValueError):
        table.read_run(tmp_path / "garbled")
    write_run(tmp_path / "other", "name,value\nswing,1\n")
    with pytest.raises(ValueError):
        table.read_run(tmp_path / "other")
