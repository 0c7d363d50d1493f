import re

import numpy as np
import pytest

from dorac import loop, modes_loop
from dorac.spice import SimulationError

PRESETS = {"band": 3, "dac_code": 31, "icp_code": 2}


def test_n_values_single_and_joined():
    assert modes_loop.n_values("16") == [16]
    assert modes_loop.n_values("16.0") == [16]
    assert modes_loop.n_values("8+9") == [8, 9]


@pytest.mark.parametrize("text", [None, "", "7", "17", "12.5", "twelve", "8+8", "8,9"])
def test_n_values_refuses(text):
    with pytest.raises(SimulationError):
        modes_loop.n_values(text)


@pytest.mark.parametrize("n", range(8, 12))
def test_bypass_opens_the_coils_and_drives_the_strong_leg(n):
    levels = loop.code_levels(PRESETS, n)
    assert (levels["coil_on"], levels["strong"]) == (0, 1)


@pytest.mark.parametrize("n", range(12, 17))
def test_resonant_closes_the_coils_and_stops_the_strong_leg(n):
    levels = loop.code_levels(PRESETS, n)
    assert (levels["coil_on"], levels["strong"]) == (1, 0)


def test_divider_codes_for_odd_n():
    levels = loop.code_levels(PRESETS, 9)
    assert [levels[f"m{k}"] for k in range(3)] == [0, 0, 1]
    assert levels["odd"] == 1


def test_grid_step_follows_n():
    assert loop.grid_step(8, 200) == pytest.approx(12.5e-12)
    assert loop.grid_step(16, 200) == pytest.approx(6.25e-12)


class EdgeSim:
    """stands in for ngspice: the first run stops with its time step too small, and later runs succeed"""

    def __init__(self, folder):
        self.folder = folder
        self.corner = type("Corner", (), {"vdd": 1.8, "name": "tt"})()
        self.circuits = []

    def path(self, name):
        return self.folder / name

    def run(self, name, circuit, control, includes=()):
        self.circuits.append(circuit)
        if len(self.circuits) == 1:
            self.path(f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.05e-09\n")
            raise SimulationError("ngspice exited 1")
        self.path(f"{name}.txt").write_text("time v(fb)\n0 0\n2e-08 1.8\n")
        log = "Transient iterations = 350\nAccepted timepoints = 100\n"
        return type("Result", (), {"cpu_seconds": 1.0, "log": log})()


def run_probe(sim, n):
    initial = {"vctrl": 1.0, "vreg": 1.2, loop.FILTER_NODE: 1.0}
    return loop.run_lock(sim, "probe", PRESETS, "restart", initial, 20e-9, loop.JITTER_STEPS, ("v(fb)",),
                         first_ref_s=3e-9, n=n)


def test_time_step_failure_reruns_with_whole_step_edges(tmp_path):
    sim = EdgeSim(tmp_path)
    run_probe(sim, 11)
    first, second = sim.circuits
    assert "pulse(1.8 0 3.000000e-09 5e-11 5e-11 " in first
    step = loop.grid_step(11, loop.JITTER_STEPS)
    assert f"pulse(1.8 0 3.000000e-09 {6 * step:.6g} {6 * step:.6g} " in second


def test_time_step_failure_on_whole_step_edges_is_not_retried(tmp_path):
    sim = EdgeSim(tmp_path)
    with pytest.raises(SimulationError):
        run_probe(sim, 16)
    assert len(sim.circuits) == 1


def test_other_failures_are_not_retried(tmp_path):
    sim = EdgeSim(tmp_path)

    def failing(name, circuit, control, includes=()):
        sim.circuits.append(circuit)
        sim.path(f"{name}.log").write_text("Error: singular matrix\n")
        raise SimulationError("ngspice exited 1")

    sim.run = failing
    with pytest.raises(SimulationError):
        run_probe(sim, 11)
    assert len(sim.circuits) == 1


@pytest.mark.parametrize("n, lead", [(16, 3.0e-9), (12, 3.8333e-9), (8, 5.5e-9)])
def test_restart_lead_is_the_kick_and_two_grid_periods(n, lead):
    assert loop.restart_lead(n) == pytest.approx(lead, rel=1e-4)


def test_settled_window_holds_whole_grid_periods_before_the_comparison():
    for n in (8, 16):
        start, stop = loop.settled_window(100e-9, n)
        assert stop == pytest.approx(100e-9 - loop.SETTLED_MARGIN_S)
        assert (stop - start) * n * loop.F_REF_HZ == pytest.approx(loop.SETTLED_PERIODS)


def test_phased_span_takes_whole_grid_periods_where_there_are_any():
    edges = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    assert loop.phased_span(edges, 1.5e-9, 3.8e-9) == pytest.approx((2e-9, 3e-9))


def test_phased_span_falls_back_on_the_time_between():
    edges = np.array([1.0, 3.5]) * 1e-9
    assert loop.phased_span(edges, 2.0e-9, 3.2e-9) == pytest.approx((2.0e-9, 3.2e-9))
    assert loop.phased_span(edges, 3.2e-9, 3.2e-9) is None


class ProbeSim:
    """stands in for ngspice in the restart probe: the ring toggles at ring_hz from a phase of its own"""

    def __init__(self, folder, ring_hz, first_rise_s):
        self.folder = folder
        self.corner = type("Corner", (), {"vdd": 1.8, "name": "ss"})()
        self.ring_hz = ring_hz
        self.first_rise_s = first_rise_s
        self.stops = []

    def path(self, name):
        return self.folder / name

    def run(self, name, circuit, control, includes=()):
        stop = float(re.search(r"^\.tran \S+ (\S+)", circuit, re.M).group(1))
        self.stops.append(stop)
        t = np.linspace(0, stop, int(stop / 1e-12) + 1)
        if self.ring_hz:
            phase = ((t - self.first_rise_s) * self.ring_hz) % 1
            ring = np.where((t >= self.first_rise_s) & (phase < 0.5), 1.2, 0.0)
        else:
            ring = np.zeros_like(t)
        columns = {"time": t, "v(xdut.xcore.xreg.fb)": 0.999 + 0 * t, "v(vctrl)": 1.0 + 0 * t,
                   "v(rail)": 1.8 - 1e-4 * (t > 0.3e-9), "v(vreg)": 1.2 + 0 * t, "v(xdut.xcore.ring_out)": ring}
        header = " ".join(columns)
        rows = "\n".join(" ".join(f"{v:.9e}" for v in row) for row in zip(*columns.values()))
        self.path("lock_kick.txt").write_text(header + "\n" + rows + "\n")


def probe_state():
    return {"vctrl": 1.0, "vreg": 1.2, "xdut.xcore.xreg.fb": 1.0, loop.FILTER_NODE: 1.0}


def test_restart_probe_lasts_the_kick_and_its_grid_periods(tmp_path):
    sim = ProbeSim(tmp_path, 400e6, 0.6e-9)
    kicks, rail = loop.restart_probe(sim, PRESETS, probe_state(), n=8)
    assert sim.stops == [pytest.approx(5.5e-9, rel=1e-5)]
    assert kicks["xdut.xcore.xreg.fb"] == pytest.approx(-1e-3)
    assert rail == pytest.approx(1.8 - 1e-4)


def test_restart_probe_lengthens_while_it_holds_no_whole_period(tmp_path):
    sim = ProbeSim(tmp_path, 0.7 * 400e6, 0.4e-9)
    loop.restart_probe(sim, PRESETS, probe_state(), n=8)
    assert sim.stops == pytest.approx([5.5e-9, 8.0e-9], rel=1e-5)


def test_restart_probe_fails_once_its_count_runs_out(tmp_path):
    sim = ProbeSim(tmp_path, None, 0.0)
    with pytest.raises(SimulationError, match="no whole grid period"):
        loop.restart_probe(sim, PRESETS, probe_state(), n=8)
    assert len(sim.stops) == loop.RAIL_PROBE_TRIES
