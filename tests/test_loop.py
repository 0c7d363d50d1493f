import numpy as np
import pytest

from dorac import loop
from dorac.loop import iterations_per_point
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
    write_raw(tmp_path / "lead.raw", names, [[0, 1.0, 1.7, 0.1, 1e-3, 0.0], [1e-9, 1.05, 0.2, 0.3, 2e-3, 0.012],
                                             [2e-9, 1.06, 0.4, 0.3, 2e-3, 0.011]])
    state = loop.snapshot(loop.read_raw_point(tmp_path / "lead.raw", 1e-9))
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
