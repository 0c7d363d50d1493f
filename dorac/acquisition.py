import math

import numpy as np

from dorac import characterise, loop, model, pump, ring
from dorac.decks import VREG_START_SHORTFALL_V
from dorac.measure import crossings
from dorac.spice import SimulationError, read_table

N = 16
LARGE_OFFSETS_S = (-2e-9, -1e-9, -0.5e-9, 0.5e-9, 1e-9, 2e-9)

# kicks of an ideal current into an ideal filter of the measured R, C1 and C2, as the first PFD cycles
# of an acquisition put them; widths of the UP or DN pulse beyond the reset overlap
KICK_WIDTHS_S = (0.5e-9, 1e-9, 2e-9, -1e-9, -2e-9)
KICK_EDGE_S = 20e-12
KICK_START = (40e-9, 6)
KICK_SPAN_S = 60e-9
KICK_STEP_S = 20e-12


# pump and PFD at large offsets

def model_charge(p, icp_a, offset_s):
    """net charge in C of one PFD cycle at fb offset offset_s, as simulate applies it"""
    up_a, down_a = model._pump_currents(p, icp_a)
    ideal = model._ideal(p, up_a, down_a, offset_s)
    correction = model._charge_correction(p, up_a, down_a)
    return ideal + (correction(offset_s) if correction else 0.0)


def pulse_widths(waves, vdd, after_s):
    """(UP width, DN width) in s of the last PFD cycle after after_s"""
    t = waves["time"]
    widths = []
    for node in ("v(up)", "v(dn)"):
        rises = crossings(t, waves[node], vdd / 2, "rise")
        falls = crossings(t, waves[node], vdd / 2, "fall")
        rises = rises[rises > after_s]
        if len(rises) == 0:
            raise SimulationError(f"no {node} pulse after {after_s * 1e9:.1f} ns")
        fall = falls[falls > rises[-1]]
        if len(fall) == 0:
            raise SimulationError(f"the last {node} pulse does not end")
        widths.append(float(fall[0] - rises[-1]))
    return tuple(widths)


def large_offsets(sim, p, presets, filters):
    # the lock runs carry the idle pump and filter, whose share the table has taken out
    runs = pump._charge_runs(sim, presets["vctrl_v"], filters, presets["icp_code"])
    idle = float(np.mean([run[1] for run in runs]) - np.mean(p.charge_c))
    figures = {"idle_charge_fc": idle * 1e15}
    for offset in LARGE_OFFSETS_S:
        label = f"{'m' if offset < 0 else ''}{abs(offset) * 1e12:.0f}ps"
        waves, charge = pump._run_locked(sim, presets["vctrl_v"], offset, f"acquisition_pump_{label}", filters,
                                         presets["icp_code"])
        charge -= idle
        expected = model_charge(p, presets["icp_a"], offset)
        up, down = pulse_widths(waves, sim.corner.vdd, waves["time"][-1] - pump.T_REF_S)
        figures[f"pump_charge_{label}_fc"] = charge * 1e15
        figures[f"model_charge_{label}_fc"] = expected * 1e15
        figures[f"pump_charge_ratio_{label}"] = charge / expected
        figures[f"up_width_{label}_ps"] = up * 1e12
        figures[f"dn_width_{label}_ps"] = down * 1e12
    return figures


# regulator and ring after a kick

def kick_source(filters, vctrl, charge_c, width_s, at_s):
    current = charge_c / width_s
    edges = [(0.0, 0.0), (at_s, 0.0), (at_s + KICK_EDGE_S, current), (at_s + width_s, current),
             (at_s + width_s + KICK_EDGE_S, 0.0)]
    pwl = " ".join(f"{t:.6e} {i:.6e}" for t, i in edges)
    return "\n".join([
        f"rkick vctrl nkick {filters['r_ohm']:.6g}",
        f"ckick1 nkick 0 {filters['c1_f']:.6g}",
        f"ckick2 vctrl 0 {filters['c2_f']:.6g}",
        f"ikick 0 vctrl pwl({pwl})",
        f".ic v(vctrl)={vctrl:.5f} v(nkick)={vctrl:.5f}",
    ])


def kick_run(sim, band, vctrl, filters, charge_c, width_s, at_s, name):
    circuit = ring.chain(sim, band, kick_source(filters, vctrl, charge_c, max(width_s, 1e-12), at_s))
    circuit += f"\n.ic v(vreg)={ring.DIVIDER_GAIN * vctrl - VREG_START_SHORTFALL_V:.4f}"
    stop = at_s + KICK_SPAN_S
    control = [f"tran {KICK_STEP_S:.3e} {stop:.6e} 0 {KICK_STEP_S:.3e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(vctrl) v(vreg) v(ls_out) v(vclk)"]
    sim.run(name, circuit, "\n".join(control))
    return read_table(sim.path(f"{name}.txt"))


def lagged(t, drive, gain, tau_s):
    """first-order lag of gain times drive, exact for a drive linear between samples"""
    out = np.zeros_like(drive)
    for k in range(1, len(t)):
        step = t[k] - t[k - 1]
        decay = math.exp(-step / tau_s)
        slope = gain * (drive[k] - drive[k - 1]) / step
        out[k] = gain * drive[k] - slope * tau_s + (out[k - 1] - gain * drive[k - 1] + slope * tau_s) * decay
    return out


def edge_shift(control, kicked, at_s):
    """time by which the kicked run's ring edges lead the control's, at the last common edge"""
    edges = []
    for waves in (control, kicked):
        t = waves["time"]
        found = crossings(t, waves["v(ls_out)"], float(np.mean(waves["v(vclk)"])) / 2)
        edges.append(found[found > at_s - 2e-9])
    count = min(len(edges[0]), len(edges[1])) - 1
    return float(edges[0][count] - edges[1][count]), float(edges[0][count])


def kicks(sim, p, presets, filters):
    """vreg's and the ring's response to a pump pulse of each width, against the model's first-order lag"""
    band, vctrl = presets["band"], presets["vctrl_v"]
    at = KICK_START[0] + KICK_START[1] * p.regulator_tau_s
    control = kick_run(sim, band, vctrl, filters, 0.0, 1e-9, at, "acquisition_kick_none")
    t = control["time"]
    gain, tau = p.regulator_gain_v_per_v, p.regulator_tau_s
    kvco = model.kvco(p, band, vctrl)
    f0 = N * p.f_ref_hz
    figures = {}
    for width in KICK_WIDTHS_S:
        current = p.pump_up_a if width > 0 else -p.pump_down_a
        charge = current * (p.pfd_reset_s + abs(width))
        label = f"{'dn' if width < 0 else 'up'}{abs(width) * 1e12:.0f}ps"
        kicked = kick_run(sim, band, vctrl, filters, charge, p.pfd_reset_s + abs(width), at,
                          f"acquisition_kick_{label}")
        if len(kicked["time"]) != len(t) or np.any(np.abs(kicked["time"] - t) > 1e-15):
            kicked_vreg = np.interp(t, kicked["time"], kicked["v(vreg)"])
            kicked_vctrl = np.interp(t, kicked["time"], kicked["v(vctrl)"])
        else:
            kicked_vreg, kicked_vctrl = kicked["v(vreg)"], kicked["v(vctrl)"]
        after = t >= at - 1e-9
        tt = t[after]
        dvctrl = (kicked_vctrl - control["v(vctrl)"])[after]
        dvreg = (kicked_vreg - control["v(vreg)"])[after]
        modelled = lagged(tt, dvctrl, gain, tau)
        shift, end = edge_shift(control, kicked, at)
        upto = tt <= end
        area = float(np.trapezoid(dvreg[upto], tt[upto]))
        area_model = float(np.trapezoid(modelled[upto], tt[upto]))
        figures[f"kick_{label}_charge_fc"] = charge * 1e15
        figures[f"kick_{label}_vctrl_peak_mv"] = float(np.max(np.abs(dvctrl))) * 1e3
        figures[f"kick_{label}_vreg_peak_mv"] = float(np.max(np.abs(dvreg))) * 1e3
        figures[f"kick_{label}_vreg_model_peak_mv"] = float(np.max(np.abs(modelled))) * 1e3
        figures[f"kick_{label}_vreg_area_ratio"] = area / area_model
        figures[f"kick_{label}_shift_ps"] = shift * 1e12
        figures[f"kick_{label}_model_shift_ps"] = kvco / gain * area_model / f0 * 1e12
        figures[f"kick_{label}_ring_shift_ps"] = kvco / gain * area / f0 * 1e12
    return figures


def measure(sim):
    parameters, currents = loop.block_parameters(sim, N)
    p, presets = characterise.choose(parameters, N, currents)
    p = characterise.charge_table(sim, p, presets["icp_code"], presets["vctrl_v"], currents)
    filters = pump.filter_values(sim)
    figures = {"icp_code": presets["icp_code"], "vctrl_v": presets["vctrl_v"],
               "regulator_tau_ns": p.regulator_tau_s * 1e9, "regulator_gain": p.regulator_gain_v_per_v}
    figures.update(kicks(sim, p, presets, filters))
    figures.update(large_offsets(sim, p, presets, filters))
    figures["cpu_s"] = sim.cpu_seconds
    return figures
