import numpy as np
import pytest

from dorac import loop, model
from dorac.loop import iterations_per_point
from dorac.loop_whole import acquisition, agreement_pct, replace_table, settled_cycle, undershoot
from dorac.measure import filtered_rail, launch_delays, level_drift, period_means, phase_drift, rail_settling
from dorac.spice import SimulationError

USAGE = """Total iterations = 2961
Transient iterations = 2385
Transient timepoints = 432
Accepted timepoints = 420
Rejected timepoints = 12
"""


def test_iterations_per_point_reads_accepted_points():
    assert iterations_per_point(USAGE) == pytest.approx(2385 / 420)


def test_iterations_per_point_missing_line_fails():
    with pytest.raises(SimulationError):
        iterations_per_point(USAGE.replace("Accepted timepoints = 420\n", ""))


def test_iterations_per_point_no_accepted_point_fails():
    with pytest.raises(SimulationError):
        iterations_per_point(USAGE.replace("Accepted timepoints = 420", "Accepted timepoints = 0"))


# lock-start helpers

def test_correction_sign_follows_the_error():
    assert loop.correction_sign(np.array([-300, -240, -190, -150, -120]) * 1e-12) == 1
    assert loop.correction_sign(np.array([300, 240, 190, 150, 120]) * 1e-12) == 1
    assert loop.correction_sign(np.array([-300, -330, -360, -380, -390]) * 1e-12) == -1
    assert loop.correction_sign(np.array([300, 330, 360, 380, 390]) * 1e-12) == -1


def test_correction_sign_needs_four_cycles():
    with pytest.raises(SimulationError):
        loop.correction_sign(np.array([-300, -240, -190]) * 1e-12)


def tap_and_fb(periods, n=loop.N, skip=None):
    tap = 1e-9 + np.arange(periods * n + 3) * 1.25e-9
    if skip is not None:
        tap = np.delete(tap, skip)
    fb = tap[::n][:periods + 1] + 0.6e-9
    return tap, fb


def test_grid_count_error_exact():
    tap, fb = tap_and_fb(9)
    assert loop.grid_count_error(tap, fb) == 0


def test_grid_count_error_counts_one_extra_edge():
    tap, fb = tap_and_fb(9)
    extra = np.sort(np.append(tap, fb[3] + 0.3e-9))
    assert loop.grid_count_error(extra, fb) == 1
    assert loop.grid_count_error(np.delete(tap, 40), fb) == -1


def test_ripple_points_square_and_mean():
    text = loop.ripple_points(50e-9, 50e-9 + 8 / loop.RIPPLE_HZ)
    values = np.array([float(v) for v in text.split()]).reshape(-1, 2)
    assert values[0, 1] == 0 and values[1] == pytest.approx([50e-9, 0])
    levels = values[2:, 1]
    assert np.ptp(levels) == pytest.approx(loop.RIPPLE_V)
    assert np.all(np.diff(values[:, 0]) > 0)
    rises = values[2::4, 0]
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 1 / loop.RIPPLE_HZ))


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype=np.float64).tobytes())


def test_snapshot_of_the_last_point(tmp_path):
    names = ["time", "v(vctrl)", "v(xdut.xcore.x1.a_27_47#)", "v(m.xdut.xm1.msky130_fd_pr__nfet_01v8#body)",
             "i(vi_pfd)", "i(l.xdut.xsector.xcoil1.l1)"]
    write_raw(tmp_path / "lead_in.raw", names, [[0, 1.0, 1.7, 0.1, 1e-3, 0.0], [1e-9, 1.05, 0.2, 0.3, 2e-3, 0.012],
                                             [2e-9, 1.06, 0.4, 0.3, 2e-3, 0.011]])
    state = loop.snapshot(loop.read_raw_point(tmp_path / "lead_in.raw", 1e-9))
    assert state == {"vctrl": 1.05, "xdut.xcore.x1.a_27_47#": 0.2, "i(l.xdut.xsector.xcoil1.l1)": 0.012}


def test_snapshot_refuses(tmp_path):
    with pytest.raises(SimulationError):
        loop.read_raw_point(tmp_path / "missing.raw", 0)
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n 0 0\n")
    with pytest.raises(SimulationError):
        loop.read_raw_point(tmp_path / "text.raw", 0)
    write_raw(tmp_path / "empty.raw", ["time", "v(a)"], np.zeros((0, 2)))
    with pytest.raises(SimulationError):
        loop.read_raw_point(tmp_path / "empty.raw", 0)
    write_raw(tmp_path / "early.raw", ["time", "v(a)"], [[1e-9, 1.0]])
    with pytest.raises(SimulationError):
        loop.read_raw_point(tmp_path / "early.raw", 0.5e-9)
    write_raw(tmp_path / "coil.raw", ["time", "v(a)"], [[0, 1.0]])
    with pytest.raises(SimulationError):
        loop.snapshot(loop.read_raw_point(tmp_path / "coil.raw", 0))


def test_supply_groups_cover_every_supply_once():
    grouped = [name for names in loop.SUPPLY_GROUPS.values() for name in names]
    assert sorted(grouped) == sorted(loop.RIPPLED)


# settled start and latency

def test_launch_delays_follow_a_chain_longer_than_a_grid_period():
    period = 1.25e-9
    ring = 1e-9 + np.arange(40) * period
    shifted = ring + 0.3e-9
    grid = shifted + 0.9e-9
    tap = grid + 0.25e-9
    fb = tap[::16] + 0.7e-9
    delays = launch_delays([ring, shifted, grid, tap, fb])
    assert delays == pytest.approx([0.3e-9, 0.9e-9, 0.25e-9, 0.7e-9])
    assert sum(delays) == pytest.approx(2.15e-9)

    # the ring edge just before the tap edge would make it one grid period short
    tap_edge = tap[tap < fb[-1]][-1]
    short = fb[-1] - ring[ring < tap_edge][-1]
    assert sum(delays) - short == pytest.approx(period)


def test_launch_delays_refuse():
    with pytest.raises(ValueError):
        launch_delays([np.array([2e-9]), np.array([1e-9])])
    with pytest.raises(ValueError):
        launch_delays([np.array([1e-9])])
    with pytest.raises(ValueError):
        launch_delays([np.array([1e-9]), np.array([])])


def test_level_drift_reads_a_slope_through_the_ripple():
    period = 1.25e-9
    t = np.linspace(0, 12e-9, 12001)
    edges = np.arange(0.1e-9, 11.9e-9, period)
    rising = 1.2 + 1e-3 * t / 20e-9 + 0.01 * np.sin(2 * np.pi * t / period)
    assert level_drift(t, rising, edges, 20e-9) == pytest.approx(1e-3, rel=0.02)
    falling = 1.2 - 0.5e-3 * t / 20e-9 + 0.01 * np.sin(2 * np.pi * t / period)
    assert level_drift(t, falling, edges, 20e-9) == pytest.approx(-0.5e-3, rel=0.02)


def test_period_means_and_drift_refuse():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        period_means(t, np.ones(11), [0.5e-9, 2e-9])
    with pytest.raises(ValueError):
        level_drift(t, np.ones(11), [0.1e-9, 0.4e-9, 0.7e-9], 20e-9)
    with pytest.raises(ValueError):
        period_means(t, np.ones(10), [0.1e-9, 0.4e-9])
    assert period_means(t, 2 * np.ones(11), [0.1e-9, 0.4e-9, 0.7e-9]) == pytest.approx([2, 2])


def divider_rail(t, level, step, tau, period):
    """an RC rail settling to level, with a load pattern that repeats every period and a grid ripple"""
    pattern = 0.003 * np.sin(2 * np.pi * t / period) + 0.001 * np.sign(np.sin(6 * np.pi * t / period))
    return level + step * np.exp(-(t - t[0]) / tau) + pattern + 0.0005 * np.sin(32 * np.pi * t / period)


def test_phase_drift_drops_a_load_that_repeats_every_period():
    t = np.linspace(30e-9, 60e-9, 30001)
    period = 20.03e-9
    flat = divider_rail(t, 1.86, 0.0, 40e-9, period)
    assert phase_drift(t, flat, period, 54e-9, 60e-9) == pytest.approx(0, abs=2e-6)
    assert level_drift(t, flat, np.arange(52.5e-9, 60e-9, 1.25e-9), 20e-9) != pytest.approx(0, abs=1e-4)
    settling = divider_rail(t, 1.86, 0.012, 40e-9, period)
    expected = 0.012 * np.exp(-27e-9 / 40e-9) * (1 - np.exp(period / 40e-9))
    assert phase_drift(t, settling, period, 54e-9, 60e-9) == pytest.approx(expected, rel=0.01)


def test_phase_drift_needs_a_period_before_the_window():
    t = np.linspace(30e-9, 60e-9, 3001)
    with pytest.raises(ValueError):
        phase_drift(t, np.ones_like(t), 20e-9, 45e-9, 60e-9)
    with pytest.raises(ValueError):
        phase_drift(t, np.ones_like(t), 20e-9, 55e-9, 61e-9)
    with pytest.raises(ValueError):
        phase_drift(t, np.ones_like(t), 20e-9, 58e-9, 55e-9)


@pytest.mark.parametrize("step", [0.012, -0.004])
def test_rail_settling_finds_the_level_and_the_part_left(step):
    t = np.linspace(30e-9, 60e-9, 30001)
    period, tau = 20.03e-9, 40e-9
    level, remaining = rail_settling(t, divider_rail(t, 1.8636, step, tau, period), period, tau, 60e-9, 6e-9)
    assert level == pytest.approx(1.8636, abs=1e-5)
    assert remaining == pytest.approx(step * np.exp(-30e-9 / tau), abs=1e-5)


def test_rail_settling_refuses():
    t = np.linspace(30e-9, 60e-9, 3001)
    with pytest.raises(ValueError):
        rail_settling(t, np.ones_like(t), 20e-9, 0.0, 60e-9, 6e-9)
    with pytest.raises(ValueError):
        rail_settling(t, np.ones_like(t), 20e-9, 40e-9, 60e-9, 12e-9)


def test_move_lock_keeps_the_regulator_divider_in_ratio():
    state = {"vctrl": 1.0, loop.FILTER_NODE: 1.0, "vreg": 1.2, **{node: 1.0 for node in loop.REGULATOR_DIVIDER}}
    loop.move_lock(state, 0.001, 1.2)
    assert state["vctrl"] == pytest.approx(1.001)
    assert state["vreg"] == pytest.approx(1.2012)
    assert state[loop.REGULATOR_DIVIDER[0]] == pytest.approx(1.001)
    with pytest.raises(SimulationError):
        loop.move_lock({"vctrl": 1.0, loop.FILTER_NODE: 1.0, "vreg": 1.2}, 0.001, 1.2)


CELLS = """.subckt inner a y vdd vss
x1 a vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
x2 mid vss vss vdd vdd y sky130_fd_sc_hd__buf_2
.ends
.subckt outer in out vdd vss params: r=1
xi in out vdd vss inner
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""


def test_kit_outputs_by_hierarchical_name():
    found = loop.kit_outputs("xdut in out rail 0 outer r=2", [CELLS])
    assert found == {"xdut.xi.mid": "rail", "out": "rail"}


def test_logic_seeds_take_the_supply_level():
    solution = {"xdut.xi.mid": 1.79, "out": 0.002, "rail": 1.8}
    seeds = loop.logic_seeds("xdut in out rail 0 outer", [CELLS], solution)
    assert seeds == {"xdut.xi.mid": 1.8, "out": 0.0}
    assert loop.logic_seeds("xdut in out rail 0 outer", [CELLS], {**solution, "out": 0.9}) == {"xdut.xi.mid": 1.8}
    with pytest.raises(SimulationError):
        loop.logic_seeds("xdut in out rail 0 outer", [CELLS], {"out": 0.0, "rail": 1.8})
    with pytest.raises(SimulationError):
        loop.kit_outputs("xdut in out rail outer", [CELLS])


def test_start_temperatures_step_to_the_corner():
    assert loop.start_temperatures(27) == [27]
    assert loop.start_temperatures(-40) == pytest.approx([27 - 67 / 3, 27 - 134 / 3, -40])
    assert loop.start_temperatures(125) == pytest.approx([51.5, 76, 100.5, 125])
    assert loop.start_temperatures(52) == pytest.approx([52])
    for corner in (-40, 0, 85, 125):
        steps = np.diff([27] + loop.start_temperatures(corner))
        assert np.all(np.abs(steps) <= loop.START_STEP_C + 1e-9)


def test_supply_pins_follow_the_ports():
    pins = loop.supply_pins("xdut in out rail 0 outer", [CELLS], ["xdut.xi"])
    assert pins == {"xdut.xi": "rail"}
    with pytest.raises(SimulationError):
        loop.supply_pins("xdut in out rail 0 outer", [CELLS], ["xdut.xj"])


def test_placed_skips_devices_and_their_parameters():
    cells = CELLS + """.subckt leaf a vdd vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
.ends
"""
    found = loop.placed("xdut a rail 0 leaf", [cells])
    assert [(path, nodes, cell) for path, nodes, cell, _ in found] == [("xdut", ["a", "rail", "0"], "leaf")]


def test_filtered_rail_finds_the_settled_level():
    r, c, load, supply = 30.0, 3.4e-9, 1.9e-3, 1.8
    settled = supply - r * load
    t = np.linspace(36e-9, 60e-9, 24001)
    v = settled + 0.04 * np.exp(-t / (r * c)) + 0.002 * np.sin(2 * np.pi * 800e6 * t)
    drawn = (supply - v) / r
    edges = np.arange(38e-9, 59.9e-9, 1.25e-9)
    level, found_load, found_c, found_r = filtered_rail(t, v, drawn, supply * np.ones_like(t), edges)
    assert level == pytest.approx(settled, abs=0.5e-3)
    assert found_load == pytest.approx(load, rel=0.05)
    assert found_c == pytest.approx(c, rel=0.05)
    assert found_r == pytest.approx(r, rel=0.01)


def test_filtered_rail_refuses_a_rail_that_rises_with_no_load():
    t = np.linspace(0, 20e-9, 2001)
    edges = np.arange(0.5e-9, 19.9e-9, 1.25e-9)
    with pytest.raises(ValueError):
        filtered_rail(t, np.ones_like(t), -np.ones_like(t) * 1e-3, 1.8 * np.ones_like(t), edges)
    with pytest.raises(ValueError):
        filtered_rail(t, 1.75 + 0.01 * t / 20e-9, 1e-3 * (1 + 0.01 * np.sin(t * 1e9)), 1.8 * np.ones_like(t), edges)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("target", [640e6, 800e6, 1010e6])
def test_band_path_ends_where_the_model_search_ends(sign, target):
    vctrls = np.array([0.8, 0.925, 1.05, 1.175, 1.3])
    bands = np.arange(model.BANDS)[:, None] if sign > 0 else (model.BANDS - 1 - np.arange(model.BANDS))[:, None]
    p = model.LoopParameters(tuning_vctrl_v=vctrls, tuning_hz=500e6 + 70e6 * bands + 400e6 * (vctrls - 0.8))
    middle = p.dac_levels_v[model.DAC_CODES // 2]
    read, band = loop.band_path(lambda b: float(model.ring_frequency(p, b, middle)), target)
    assert band == model._band_search(p, target, middle)
    assert read[:2] == [0, model.BANDS - 1] and band in read and len(read) <= 5


# restart at the lock phase and the long control run

def table_parameters(**charge):
    vctrls = np.linspace(0.8, 1.3, 6)
    tuning = 500e6 + 70e6 * np.arange(model.BANDS)[:, None] + 400e6 * (vctrls - 0.8)
    return model.LoopParameters(tuning_vctrl_v=vctrls, tuning_hz=tuning, **charge)


def test_restart_offset_is_the_zero_of_the_charge_table():
    table = dict(charge_offsets_s=(-50e-12, -10e-12, 0.0, 10e-12, 50e-12),
                 charge_c=(-2.4e-15, -0.8e-15, -0.4e-15, 0.0, 1.6e-15))
    assert loop.restart_offset(table_parameters(**table, pump_leakage_a=0.0)) == pytest.approx(10e-12)
    leaky = table_parameters(**table, pump_leakage_a=0.4e-15 * loop.F_REF_HZ)
    assert loop.restart_offset(leaky) == pytest.approx(0.0, abs=1e-15)


def test_restart_offset_needs_a_table():
    with pytest.raises(SimulationError):
        loop.restart_offset(table_parameters())


def test_settled_phase_of_the_last_cycles():
    errors = np.concatenate([np.linspace(-0.5, -20, 30), np.full(20, -25.0)]) * 1e-12
    mean, spread, change = loop.settled_phase(errors, 20)
    assert mean == pytest.approx(-25e-12)
    assert spread == pytest.approx(0.0, abs=1e-18)
    assert change == pytest.approx(0.0, abs=1e-18)
    walking = np.arange(50) * 0.25e-12
    mean, spread, change = loop.settled_phase(walking, 20)
    assert mean == pytest.approx(np.mean(walking[-20:]))
    assert spread == pytest.approx(19 * 0.25e-12)
    assert change == pytest.approx(19 * 0.25e-12)


def test_settled_phase_refuses():
    for last in (1, 51, 2.0, True):
        with pytest.raises(ValueError):
            loop.settled_phase(np.zeros(50), last)


def test_judged_figures_against_n_times_the_reference():
    target = 1 / (loop.N * loop.F_REF_HZ)
    period = target * (1 + 20e-6)
    t = np.linspace(0, 82 * period, 82 * 400 + 1)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / period)
    figures = loop.judged_figures("control", t, v, 1.8, 0.5 * period, 80.5 * period)
    assert figures["control_judged_period_error_ppm"] == pytest.approx(20, abs=0.5)
    assert figures["control_judged_walk_ps"] == pytest.approx(20e-6 * target * 79 * 1e12, rel=0.05)


def test_long_table_reads_each_corner_and_judges_the_difference(tmp_path):
    from dorac import loop_long

    for corner, difference in (("tt", -2.5), ("ff", 7.0)):
        folder = tmp_path / "spec" / "loop_long" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"restart_offset_ps = 10\nsettled_difference_ps = {difference}\n"
                                            "    figures = module.measure(sim)\n")
    figures = loop_long.corner_figures(tmp_path)
    assert set(figures) == {"tt", "ff"}
    assert figures["tt"] == {"restart_offset_ps": 10.0, "settled_difference_ps": -2.5}
    text = loop_long.table(figures, "make loop-long", "abc1234")
    assert "on abc1234." in text
    assert "| settled minus restart offset (ps) | -2.50 | missing | 7.00 |" in text
    assert "| within 5 ps | yes | missing | no |" in text


# acquisition figures of the whole loop

PS = 1e-12


def test_settled_cycle_after_the_last_large_error():
    errors = np.array([1940, 800, 150, -120, -90, 40, 101, 20, 5, 0]) * PS
    assert settled_cycle(errors) == 7


def test_settled_from_the_first_cycle():
    assert settled_cycle(np.array([50, -20, 10]) * PS) == 0


def test_still_large_at_the_end_fails():
    with pytest.raises(ValueError):
        settled_cycle(np.array([1940, 500, 200]) * PS)


def test_undershoot_after_a_positive_start():
    errors = np.array([1940, 600, -300, -515, -200, 30, -10]) * PS
    assert undershoot(errors) == pytest.approx(-515 * PS)


def test_undershoot_mirrors_for_a_negative_start():
    errors = np.array([-1940, -600, 250, 410, 100, -5]) * PS
    assert undershoot(errors) == pytest.approx(410 * PS)


def test_no_crossing_gives_no_undershoot():
    assert undershoot(np.array([1940, 900, 300, 100, 20]) * PS) == 0.0


def test_acquisition_figures():
    errors = np.concatenate([[1940, 500, -300], np.full(37, 20.0), np.full(10, -4.0)]) * PS
    figures = acquisition(errors)
    assert figures["settled_cycle"] == 3
    assert figures["undershoot_ps"] == pytest.approx(-300)
    assert figures["last_largest_ps"] == pytest.approx(20)
    assert figures["settled_mean_ps"] == pytest.approx(-4)


def test_agreement_as_a_share_of_the_transistors():
    assert agreement_pct(34, 50) == pytest.approx(32)
    with pytest.raises(ValueError):
        agreement_pct(3, 0)


def test_generated_table_is_replaced_in_place():
    text = "# Title\n\nDesign.\n\nGenerated by `make x` on a.\n\n| a |\n|---|\n| 1 |\n\nAfter.\n"
    result = replace_table(text, "Generated by `make x` on b.\n\n| b |\n|---|\n")
    assert result == "# Title\n\nDesign.\n\nGenerated by `make x` on b.\n\n| b |\n|---|\n\nAfter.\n"


def test_generated_table_is_appended_where_there_is_none():
    assert replace_table("# Title\n", "Generated by `make x` on b.\n") == "# Title\n\nGenerated by `make x` on b.\n"


def test_supplied_fields_come_from_the_model_bench_of_the_same_codes(tmp_path):
    from dataclasses import replace

    from dorac import characterise, loop_whole, parameters_file

    p = parameters_file.read("tests/cases/loop_parameters_tt.json")
    other = replace(p, bleed_time_s=(1e-9, 1e-6), bleed_a=(1e-6, 1e-8))
    (tmp_path / "tt").mkdir()
    parameters_file.write(other, tmp_path / "tt" / "loop_parameters.json")
    _, chosen = characterise.choose(p, loop.N)
    record = {"presets": chosen}
    assert loop_whole.supplied(p, record, tmp_path, "tt").bleed_a == (1e-6, 1e-8)

    record = {"presets": {**chosen, "dac_code": chosen["dac_code"] + 1}}
    with pytest.raises(SystemExit):
        loop_whole.supplied(p, record, tmp_path, "tt")


def test_long_table_needs_the_commit_beside_the_runs(tmp_path):
    from dorac import loop_long

    runs = tmp_path / "loop_long"
    (runs / "spec" / "loop_long" / "tt").mkdir(parents=True)
    (runs / "spec" / "loop_long" / "tt" / "command.log").write_text("settled_difference_ps = 1.5\n")
    output = tmp_path / "table.md"
    assert loop_long.main(["loop_long", str(runs), str(output)]) == 1
    assert not output.exists()
    (tmp_path / "loop_long.commit").write_text("abc1234\n")
    assert loop_long.main(["loop_long", str(runs), str(output)]) == 1
    assert "on abc1234." in output.read_text()


def test_windows_at_n16_keep_their_lengths_in_grid_periods():
    period = loop.grid_period(16)
    assert period == pytest.approx(1.25e-9)
    assert loop.restart_lead(16) == pytest.approx(3e-9)
    assert loop.restart_lead(16) + loop.DISPERSION_PERIODS * period == pytest.approx(18e-9)
    assert loop.FIT_READ_PERIODS * period == pytest.approx(15e-9)
    assert loop.PROBE_PERIODS * period == pytest.approx(10e-9)


def test_waits_are_whole_reference_periods():
    for wait, periods in ((loop.RELEASE_S, 3), (loop.DAC_OFF_DELAY_S, 1), (loop.LEAD_IN_S, 3),
                          (loop.LOCK_RELEASE_S, 0.5)):
        assert wait / loop.T_REF_S == pytest.approx(periods)
    assert loop.T_REF_S / loop.SETTLING_STEP_S == pytest.approx(40)


def test_slower_grids_get_longer_windows():
    assert loop.restart_lead(8) - loop.RESTART_KICK_S == pytest.approx(2 * (loop.restart_lead(16) - loop.RESTART_KICK_S))
    start, stop = loop.settled_window(0.0, 8)
    assert stop - start == pytest.approx(loop.SETTLED_PERIODS * 2.5e-9)
