import json

import numpy as np
import pytest

from dorac import model, parameters_file
from dorac.plant import OUTPUTS, Plant, divide_ratio

VCTRL_POINTS = np.array([0.6, 0.8, 1.05, 1.3, 1.5])
HALF_S = 10e-9


def loop(kvco_hz_per_v=1.2e9):
    table = [[800e6 - 50e6 * band + kvco_hz_per_v * (v - 1.05) for v in VCTRL_POINTS] for band in range(8)]
    return model.LoopParameters(tuning_vctrl_v=VCTRL_POINTS, tuning_hz=table)


def outputs(**changes):
    values = dict.fromkeys(OUTPUTS, 1)
    values.update(code=32, icp=4, band=0, m=0, odd=0, arm=0, strong=1, fast_lock=0)
    values.update(changes)
    return values


def run(plant, settings, cycles, reference=True):
    events = []
    for _ in range(cycles):
        events += plant.step(settings, HALF_S, reference)
        events += plant.step(settings, HALF_S, False)
    return events


def rises(events, name="fb"):
    return np.array([time for time, signal, value in events if signal == name and value])


# dividers

@pytest.mark.parametrize("m, odd, n", [(0, 0, 16), (4, 0, 8), (4, 1, 9), (7, 1, 15), (6, 0, 12)])
def test_divide_ratio(m, odd, n):
    assert divide_ratio(m, odd) == n


@pytest.mark.parametrize("m, odd, band", [(0, 0, 0), (4, 1, 3), (6, 0, 7)])
def test_preset_fb_period_is_n_grid_cycles(m, odd, band):
    p = loop()
    plant = Plant(p)
    settings = outputs(m=m, odd=odd, band=band, code=20)
    edges = rises(run(plant, settings, 60))
    grid_hz = model.ring_frequency(p, band, p.dac_levels_v[20])
    period = np.diff(edges[10:])
    assert np.allclose(period, divide_ratio(m, odd) / grid_hz, rtol=1e-6)


def test_first_fb_edge_after_2m_grid_cycles():
    p = loop()
    plant = Plant(p)
    run(plant, outputs(div_rstb=0, m=5, odd=1), 20)
    released = plant.time
    first = rises(run(plant, outputs(m=5, odd=1), 3))[0]
    grid_hz = model.ring_frequency(p, 0, p.dac_levels_v[32])
    assert first - released == pytest.approx(10 / grid_hz + p.latency_s, abs=20e-12)


def test_no_fb_while_gated_or_off():
    plant = Plant(loop())
    for gated in (outputs(en_sbuf=0), outputs(div_rstb=0), outputs(en_ring=0), outputs(en_ls=0)):
        assert len(rises(run(plant, gated, 10))) == 0


# PFD and pump

def closed(plant, cycles, code, **changes):
    """the CLOSE sequence: dividers held a cycle, released with arm low, arm raised half a cycle later"""
    run(plant, outputs(code=code, **changes), 30)
    run(plant, outputs(code=code, div_rstb=0, **changes), 1)
    events = plant.step(outputs(code=code, preset=0, dac_en=0, **changes), HALF_S, True)
    events += plant.step(outputs(code=code, preset=0, dac_en=0, arm=1, **changes), HALF_S, False)
    return events + run(plant, outputs(code=code, preset=0, dac_en=0, arm=1, **changes), cycles)


@pytest.mark.parametrize("code, rising", [(24, True), (40, False)])
def test_pump_pulls_vctrl_toward_lock(code, rising):
    p = loop()
    plant = Plant(p)
    level = p.dac_levels_v[code]
    closed(plant, 5, code, m=0)
    moved = plant.vctrl - level
    assert (moved > 2e-3) if rising else (moved < -2e-3)


def test_locks_and_reports_near():
    p = loop()
    plant = Plant(p)
    events = closed(plant, 400, 30, icp=3)
    assert plant.frequency_hz == pytest.approx(16 * p.f_ref_hz, rel=1e-4)
    assert plant.near
    assert not plant.ref_lost
    assert not [e for e in events if e[1] == "near" and e[0] > events[-1][0] - 2e-6]


def test_ref_lost_holds_the_pump_off():
    p = loop()
    plant = Plant(p)
    closed(plant, 400, 30, icp=3)
    events = run(plant, outputs(code=30, preset=0, dac_en=0, arm=1, icp=3), 10, reference=False)
    lost = rises(events, "ref_lost")
    assert len(lost) == 1
    edges = rises(events)
    assert lost[0] in edges[:2]
    held = plant.vctrl
    run(plant, outputs(code=30, preset=0, dac_en=0, arm=1, icp=3), 50, reference=False)
    assert plant.vctrl == pytest.approx(held, abs=1e-9)

    # disarming clears it
    events = run(plant, outputs(code=30, preset=0, dac_en=0, arm=0, icp=3), 1)
    assert not plant.ref_lost and ("ref_lost" in [e[1] for e in events])


def test_near_low_with_a_large_phase_error():
    p = loop()
    plant = Plant(p)
    closed(plant, 400, 30, icp=3)
    settings = outputs(code=30, preset=0, dac_en=0, arm=1, icp=3)
    plant.step(settings, HALF_S + 3e-9, True)
    plant.step(settings, HALF_S, False)
    assert not plant.near


# parameters file

def test_parameters_round_trip(tmp_path):
    p = loop()
    path = tmp_path / "p.json"
    parameters_file.write(p, path, generated_by="test")
    q = parameters_file.read(path)
    assert np.array_equal(q.tuning_hz, p.tuning_hz)
    assert q.dac_levels_v == p.dac_levels_v
    assert q.pump_up_a == p.pump_up_a and q.latency_s == p.latency_s


@pytest.mark.parametrize("change", [
    lambda d: d.pop("tuning_hz"),
    lambda d: d.update(r_ohm="4k"),
    lambda d: d.update(c1_f=None),
    lambda d: d.update(resistor=4e3),
    lambda d: d.update(tuning_hz=d["tuning_hz"][:7]),
    lambda d: d.update(dac_levels_v=d["dac_levels_v"][:10]),
])
def test_garbled_parameters_fail(tmp_path, change):
    path = tmp_path / "p.json"
    parameters_file.write(loop(), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises((ValueError, TypeError)):
        parameters_file.read(path)


def test_collect_needs_exactly_one_file(tmp_path):
    with pytest.raises(SystemExit):
        parameters_file.collect(tmp_path, tmp_path / "out.json", "test")
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        parameters_file.write(loop(), tmp_path / folder / "loop_parameters.json")
    with pytest.raises(SystemExit):
        parameters_file.collect(tmp_path, tmp_path / "out.json", "test")
    parameters_file.collect(tmp_path / "a", tmp_path / "out.json", "make logic-params")
    assert json.loads((tmp_path / "out.json").read_text())["generated_by"] == "make logic-params"


def test_fast_lock_switches_the_filter_resistance():
    from dataclasses import replace

    p = replace(loop(), fast_r_ohm=loop().r_ohm / 3)
    plain, fast = Plant(p), Plant(p)
    assert plain._transition(1e-9) == model.filter_transition(p, 1e-9)
    fast.outputs = outputs(fast_lock=1)
    assert fast._transition(1e-9) == model.filter_transition(replace(p, r_ohm=p.fast_r_ohm, fast_r_ohm=0.0), 1e-9)
    assert fast._transition(1e-9) != plain._transition(1e-9)


def test_fast_lock_without_its_resistance_fails():
    plant = Plant(loop())
    plant.outputs = outputs(fast_lock=1)
    with pytest.raises(ValueError, match="fast_r_ohm"):
        plant._transition(1e-9)


def switching_loop():
    from dataclasses import replace

    return replace(loop(), fast_r_ohm=loop().r_ohm / 3, fast_switch_levels_v=(0.9, 1.2),
                   fast_open_vctrl_c=(20e-15, 30e-15), fast_open_c1_c=(-20e-15, -30e-15),
                   fast_close_vctrl_c=(1e-15, 1e-15), fast_close_c1_c=(2e-15, 2e-15))


@pytest.mark.parametrize("before, after", [(0, 1), (1, 0)])
def test_switch_edges_step_the_filter_nodes_as_the_model_does(before, after):
    p = switching_loop()
    plant = Plant(p)
    plant.outputs = outputs(fast_lock=before, preset=0, dac_en=0)
    plant.state = [1.05, 1.05, 0.0]
    plant._apply(outputs(fast_lock=after, preset=0, dac_en=0), 0.0, [])
    c1_step, vctrl_step = model.switched(p, after == 0, 1.05)
    assert plant.state[:2] == pytest.approx([1.05 + c1_step, 1.05 + vctrl_step], abs=1e-15)
    assert vctrl_step != 0.0


def test_switch_edge_while_presetting_leaves_the_dac_level():
    plant = Plant(switching_loop())
    plant.outputs = outputs(fast_lock=0)
    plant._apply(outputs(fast_lock=1), 0.0, [])
    level = plant.p.dac_levels_v[32]
    assert plant.state[:2] == [level, level]


def test_switch_tables_round_trip(tmp_path):
    p = switching_loop()
    path = tmp_path / "p.json"
    parameters_file.write(p, path)
    q = parameters_file.read(path)
    assert q.fast_switch_levels_v == p.fast_switch_levels_v and q.fast_close_c1_c == p.fast_close_c1_c
    assert model.switched(q, True, 1.0) == model.switched(p, True, 1.0)


def test_the_former_single_switch_charge_is_refused(tmp_path):
    path = tmp_path / "p.json"
    parameters_file.write(loop(), path)
    data = json.loads(path.read_text())
    data["fast_injection_c"] = 3e-17
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="fast_injection_c"):
        parameters_file.read(path)
