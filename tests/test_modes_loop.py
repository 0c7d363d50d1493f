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
