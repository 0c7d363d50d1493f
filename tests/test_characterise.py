import math

import numpy as np
import pytest

from dorac import characterise, model

VCTRLS = np.array(characterise.TUNING_VCTRLS)


def loop(band_step_hz=62e6, kvco_hz_per_v=700e6, low_hz=380e6):
    table = [[low_hz + band * band_step_hz + kvco_hz_per_v * (v - VCTRLS[0]) for v in VCTRLS] for band in range(8)]
    p = model.LoopParameters(tuning_vctrl_v=VCTRLS, tuning_hz=table, r_ohm=4.1e3, c1_f=116e-12, c2_f=2.1e-12,
                             regulator_tau_s=4e-9)
    currents = [(icp * 1.01, icp * 0.99) for icp in p.icp_per_code_a]
    return p, currents


def test_filter_fit_recovers_values():
    f = np.geomspace(*characterise.FILTER_BAND_HZ, 44)
    s = 2j * math.pi * f
    admittance = s * 2.04e-12 + 1 / (4.1e3 + 1 / (s * 116e-12))
    values = characterise.fit_filter(f, admittance)
    assert values["r_ohm"] == pytest.approx(4.1e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(116e-12, rel=1e-6)
    assert values["c2_f"] == pytest.approx(2.04e-12, rel=1e-6)


def test_presets_lock_point():
    p, _ = loop()
    chosen = characterise.presets(p, 12)
    assert set(chosen) >= {"band", "dac_code", "dac_v", "icp_code", "icp_a", "vctrl_v", "kvco_hz_per_v", "r_ohm"}
    assert model.ring_frequency(p, chosen["band"], chosen["vctrl_v"]) == pytest.approx(600e6, rel=1e-3)
    assert chosen["dac_v"] == p.dac_levels_v[chosen["dac_code"]]


def test_figures_for_one_n():
    p, currents = loop()
    judged, detail, failure = characterise.loop_figures(p, 16, currents)
    assert failure is None
    assert [name for name, _ in judged] == ["bandwidth_mhz", "phase_margin_deg", "relock_us"]
    assert all("n16" in name for name, _ in detail)
    assert 1.5 < dict(judged)["bandwidth_mhz"] < 3.0


def test_calibration_failure_gives_no_judged_figure():
    p, currents = loop(band_step_hz=5e6, kvco_hz_per_v=100e6)
    judged, detail, failure = characterise.loop_figures(p, 16, currents)
    assert judged == []
    assert failure.startswith("N=16")
    assert ("calibration_failed_n16", 1) in detail
