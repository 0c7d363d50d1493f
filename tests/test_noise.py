import math

import numpy as np
import pytest

from dorac import model, noise
from dorac.spice import SimulationError

PERIOD = 1.25e-9
VCTRLS = np.array([0.8, 0.9, 1.0, 1.1, 1.2, 1.3])


def ring_edges(kicks, shifts, count=200):
    """rising edges of a noiseless ring whose edges move by shifts[k] after kick k"""
    edges = np.arange(count) * PERIOD + 0.3e-9
    for at, shift in zip(kicks, shifts):
        edges[edges > at + PERIOD] += shift
    return edges


def loop():
    table = [[400e6 + 60e6 * band + 700e6 * (v - 0.8) for v in VCTRLS] for band in range(8)]
    return model.LoopParameters(tuning_vctrl_v=VCTRLS, tuning_hz=table, regulator_tau_s=5e-9, latency_s=2e-9)


# impulse sensitivity

def test_kick_shifts_recover_each_shift_and_phase():
    kicks = noise.kick_times(PERIOD, kicks=6)
    shifts = np.array([2e-12, -1e-12, 3e-12, 0.0, -4e-12, 1.5e-12])
    phases, found = noise.kick_shifts(ring_edges(kicks, shifts), kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    moved = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    expected = ((kicks - 0.3e-9 - moved) / PERIOD) % 1.0
    assert phases == pytest.approx(expected, abs=1e-9)


def test_kick_without_edges_fails():
    kicks = noise.kick_times(PERIOD, kicks=4)
    edges = ring_edges(kicks, np.zeros(4))
    edges = edges[(edges < kicks[0] + 1.5 * PERIOD) | (edges > kicks[1] + 5 * PERIOD)]
    with pytest.raises(SimulationError):
        noise.kick_shifts(edges, kicks, PERIOD)


def test_sensitivity_sign_and_order():
    phases = np.array([0.6, 0.1])
    shifts = np.array([1e-12, -2e-12])
    phase, h = noise.sensitivity(phases, shifts, PERIOD, 1e-15)
    assert list(phase) == [0.1, 0.6]

    # earlier edges (a negative shift) advance the phase
    assert h[0] == pytest.approx(2 * math.pi * 2e-12 / PERIOD / 1e-15)
    assert h[1] == pytest.approx(-2 * math.pi * 1e-12 / PERIOD / 1e-15)


# regulator loop

def test_loop_crossover_of_a_single_pole():
    f = np.geomspace(1e3, 1e9, 2000)
    gain = 100 / (1 + 1j * f / 100e3)
    crossing, margin = noise.loop_crossover(f, gain)
    assert crossing == pytest.approx(100e3 * math.sqrt(100**2 - 1), rel=1e-3)
    assert margin == pytest.approx(90.57, abs=0.1)


def test_loop_crossover_of_two_poles_has_less_margin():
    f = np.geomspace(1e3, 1e9, 4000)
    gain = 100 / ((1 + 1j * f / 100e3) * (1 + 1j * f / 10e6))
    _, margin = noise.loop_crossover(f, gain)
    assert margin == pytest.approx(52.6, abs=0.3)


def test_loop_crossover_needs_a_crossing():
    f = np.geomspace(1e3, 1e6, 100)
    with pytest.raises(SimulationError):
        noise.loop_crossover(f, 100 / (1 + 1j * f / 1e9))


REG = """.subckt reg vin vreg en ibias vdd vss
XM1 x1 vreg tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24.0
XM2 x2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24.0
XMCAP vss vreg vss vss sky130_fd_pr__nfet_01v8 L=4 W=10
.ends
"""


def test_open_regulator_breaks_only_the_feedback_gate():
    opened, feedback = noise.open_regulator(REG)
    assert feedback == "vreg"
    assert opened.splitlines()[0] == ".subckt reg_open vin vreg en ibias vdd vss vfb"
    assert "XM1 x1 vfb tail vss" in opened
    assert "XMCAP vss vreg vss vss" in opened


def test_open_regulator_with_a_feedback_divider():
    divided = REG.replace("XM1 x1 vreg tail", "XM1 x1 fb tail") + "XRF1 fb vreg vss res\n"
    opened, feedback = noise.open_regulator(divided)
    assert feedback == "fb"
    assert opened.splitlines()[0] == ".subckt reg_open vin vreg en ibias vdd vss vfb fb"
    assert "XM1 x1 vfb tail vss" in opened


def test_open_regulator_without_its_input_fails():
    with pytest.raises(SimulationError):
        noise.open_regulator(REG.replace("XM1 x1 vreg tail", "XM1 x1 vin tail"))


# phase noise arithmetic

def test_ring_white_noise_adds_over_the_cycle():
    f = np.array([1e3, 1e5, 1e8, 1e9])
    phases = np.arange(12) / 12
    densities = np.full((12, 4), 4e-24)
    h = np.full(12, 2e13)
    spectrum = noise.ring_phase_noise(f, densities, phases, h, phases)
    assert spectrum == pytest.approx(3 * (2e13) ** 2 * 4e-24 / (2 * math.pi * f) ** 2)


def test_ring_flicker_follows_the_mean_sensitivity():
    f = np.array([1e3, 1e8])
    phases = np.arange(12) / 12
    densities = np.tile([1e-20 + 4e-24, 4e-24], (12, 1))

    # a sensitivity with zero mean cancels the flicker part, one of constant sign keeps it
    odd = np.where(phases < 0.5, 2e13, -2e13)
    even = np.full(12, 2e13)
    cancelled = noise.ring_phase_noise(f, densities, phases, odd, phases)
    kept = noise.ring_phase_noise(f, densities, phases, even, phases)
    omega = 2 * math.pi * f[0]
    assert cancelled[0] == pytest.approx(3 * (2e13) ** 2 * 4e-24 / omega**2)
    assert kept[0] == pytest.approx(3 * (2e13) ** 2 * (1e-20 + 4e-24) / omega**2)


def test_integrate_a_one_over_f_squared_density():
    f = np.geomspace(1e3, 1e9, 61)
    density = 1e-4 / f**2
    expected = 1e-4 * (1 / 10e3 - 1 / 25e6)
    assert noise.integrate(f, density) == pytest.approx(expected, rel=1e-3)
    assert noise.jitter_s(f, density, 800e6) == pytest.approx(math.sqrt(expected) / (2 * math.pi * 800e6), rel=1e-3)


def test_integrate_outside_the_sweep_fails():
    f = np.geomspace(20e3, 1e9, 50)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones_like(f))


def test_pump_duty_scales_white_and_flicker_apart():
    f = np.array([1e3, 1e8, 1e9])
    density = np.array([1e-20 + 1e-24, 1e-24, 1e-24])
    scaled = noise.pump_duty_density(f, density, 0.01)
    assert scaled[1] == pytest.approx(1e-26)
    assert scaled[0] == pytest.approx(1e-26 + 1e-24)


def test_edge_jitter_of_one_stage():
    # 1e-23 A^2/Hz over the 45 ps that 50 uA takes to move 25 fF through 0.9 V
    sigma = noise.edge_jitter_s(1e-23, 50e-6, load_f=25e-15, vdd=1.8, stages=1)
    assert sigma == pytest.approx(math.sqrt(1e-23 * 0.45e-9 / 2) / 50e-6)
    assert noise.edge_jitter_s(1e-23, 50e-6, load_f=25e-15, vdd=1.8, stages=4) == pytest.approx(2 * sigma)


def test_shaping_passes_ring_noise_high_and_divider_noise_low():
    p = replace_n(loop(), 16)
    band, dac_code, icp_code = model.calibrate(p)
    vctrl = p.dac_levels_v[dac_code]
    icp = p.icp_per_code_a[icp_code]
    f = np.array([1e3, 100e6])
    ones = np.ones(2)
    spectra = {"ring": ones, "regulator_v2": ones, "bias_v2": ones * 0, "pump_a2": ones * 0, "bias_a2": ones * 0,
               "filter_v2": ones * 0, "edge_jitter_s": 1e-12}
    closed = noise.shaped(p, band, vctrl, icp, f, spectra)
    assert closed["ring"][0] < 1e-4 and closed["ring"][1] == pytest.approx(1, rel=0.05)

    # divider edge jitter reaches the output in full inside the loop bandwidth, times N in phase
    in_band = (2 * math.pi * 800e6) ** 2 * 2e-24 / 50e6
    assert closed["dividers"][0] == pytest.approx(in_band, rel=0.01)
    assert closed["dividers"][1] < 1e-3 * in_band


def replace_n(p, n):
    from dataclasses import replace

    return replace(p, n=n)


def test_read_spectrum_squares_and_rejects_bad_values(tmp_path):
    class Folder:
        def path(self, name):
            return tmp_path / name

    f = np.geomspace(500, 2e9, 70)
    (tmp_path / "good.txt").write_text("frequency onoise_spectrum\n" + "\n".join(f"{x:.6e} 2e-9" for x in f))
    grid, density = noise.read_spectrum(Folder(), "good")
    assert grid[0] == 1e3 and grid[-1] == pytest.approx(1e9)
    assert density == pytest.approx(np.full(len(grid), 4e-18))

    (tmp_path / "bad.txt").write_text("frequency onoise_spectrum\n" + "\n".join(f"{x:.6e} -2e-9" for x in f))
    with pytest.raises(SimulationError):
        noise.read_spectrum(Folder(), "bad")
    with pytest.raises(SimulationError):
        noise.read_spectrum(Folder(), "missing")
