import math

import numpy as np

from dorac import characterise, loop, model, pump, ring
from dorac.decks import VREG_START_SHORTFALL_V
from dorac.measure import crossings
from dorac.spice import SimulationError, read_table

N = 16
LARGE_OFFSETS_S = (-2e-9, -1e-9, -0.5e-9, 0.5e-9, 1e-9, 2e-9)

# an acquisition's first twenty PFD cycles, close to the whole loop's at tt
SEQUENCE_OFFSETS_S = tuple(x * 1e-12 for x in (1940, 1610, 1200, 850, 570, 350, 180, 50, -60, -150, -220, -270,
                                               -300, -310, -300, -280, -250, -220, -190, -160))

# kicks of an ideal current into an ideal filter of the measured R, C1 and C2, as the first PFD cycles put
# them; widths of the UP (positive) or DN pulse beyond the reset overlap
KICK_WIDTHS_S = (0.5e-9, 1e-9, 2e-9, -1e-9, -2e-9)
KICK_EDGE_S = 20e-12
KICK_START = (40e-9, 6)
KICK_SPAN_S = 60e-9
KICK_STEP_S = 20e-12


def model_charge(p, icp_a, offset_s):
    """net charge in C of one PFD cycle at fb offset offset_s, as simulate applies it, leakage left out"""
    up_a, down_a = model._pump_currents(p, icp_a)
    ideal = model._ideal(p, up_a, down_a, offset_s)
    correction = model._charge_correction(p, up_a, down_a)
    return ideal + (correction(offset_s) if correction else 0.0)


def static_charge(p, icp_a, offset_s):
    """the same from ideal pulses of the static currents alone"""
    up_a, down_a = model._pump_currents(p, icp_a)
    return model._ideal(p, up_a, down_a, offset_s)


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


def read_cycles(sim, filters, waves):
    """(fb offsets, net charges) of each whole PFD cycle of a lock run"""
    t = waves["time"]
    vdd = sim.corner.vdd
    charge = filters["c1_f"] * waves["v(xlpf.nc1)"] + filters["c2_f"] * waves["v(vctrl)"]
    ref_edges, charges = characterise.cycle_charges(t, charge, crossings(t, waves["v(ref)"], vdd / 2),
                                                    pump.T_REF_S)
    fb_edges = crossings(t, waves["v(fb)"], vdd / 2)
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    return nearest - ref_edges, charges


# the PFD and pump through an acquisition's offsets, and at fixed large offsets

def sequence(sim, p, presets, filters, idle):
    waves = characterise.offset_run(sim, presets["vctrl_v"], SEQUENCE_OFFSETS_S, presets["icp_code"],
                                    "acquisition_sequence")
    offsets, charges = read_cycles(sim, filters, waves)
    figures = {}
    for k, (offset, charge) in enumerate(zip(offsets, charges)):
        figures[f"sequence_{k}_offset_ps"] = offset * 1e12
        figures[f"sequence_{k}_charge_fc"] = (charge - idle) * 1e15
        figures[f"sequence_{k}_model_fc"] = model_charge(p, presets["icp_a"], offset) * 1e15
    return figures


def large_offsets(sim, p, presets, filters, idle):
    """charge of the cycles after the first at each fixed offset against the model's table and against ideal
    pulses of the static currents, with the PFD's pulse widths in the last cycle"""
    figures = {}
    for offset in LARGE_OFFSETS_S:
        label = f"{'m' if offset < 0 else ''}{abs(offset) * 1e12:.0f}ps"
        charge = characterise.long_pulse_charge(sim, presets["vctrl_v"], offset, presets["icp_code"], filters)
        charge -= idle
        sign = "m" if offset < 0 else ""
        waves = read_table(sim.path(f"pump_long_{sign}{abs(offset) * 1e12:.0f}ps_code{presets['icp_code']}.txt"))
        last_ref = crossings(waves["time"], waves["v(ref)"], sim.corner.vdd / 2)[-1]
        up, down = pulse_widths(waves, sim.corner.vdd, last_ref - abs(offset) - 0.5e-9)
        figures[f"charge_{label}_fc"] = charge * 1e15
        figures[f"model_{label}_fc"] = model_charge(p, presets["icp_a"], offset) * 1e15
        figures[f"static_ratio_{label}"] = charge / static_charge(p, presets["icp_a"], offset)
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
    circuit = ring.chain(sim, band, kick_source(filters, vctrl, charge_c, width_s, at_s))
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
    """time by which the kicked run's ring edges lead the control's at the last edge both hold, and that
    edge's time"""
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
        pulse = p.pfd_reset_s + abs(width)
        label = f"{'dn' if width < 0 else 'up'}{abs(width) * 1e12:.0f}ps"
        kicked = kick_run(sim, band, vctrl, filters, current * pulse, pulse, at, f"acquisition_kick_{label}")
        after = t >= at - 1e-9
        times = t[after]
        dvctrl = (np.interp(t, kicked["time"], kicked["v(vctrl)"]) - control["v(vctrl)"])[after]
        dvreg = (np.interp(t, kicked["time"], kicked["v(vreg)"]) - control["v(vreg)"])[after]
        modelled = lagged(times, dvctrl, gain, tau)
        shift, end = edge_shift(control, kicked, at)
        upto = times <= end
        area = float(np.trapezoid(dvreg[upto], times[upto]))
        area_model = float(np.trapezoid(modelled[upto], times[upto]))
        figures[f"kick_{label}_charge_fc"] = current * pulse * 1e15
        figures[f"kick_{label}_vctrl_peak_mv"] = float(np.max(np.abs(dvctrl))) * 1e3
        figures[f"kick_{label}_vreg_peak_mv"] = float(np.max(np.abs(dvreg))) * 1e3
        figures[f"kick_{label}_vreg_model_peak_mv"] = float(np.max(np.abs(modelled))) * 1e3
        figures[f"kick_{label}_vreg_area_ratio"] = area / area_model
        figures[f"kick_{label}_shift_ps"] = shift * 1e12
        figures[f"kick_{label}_model_shift_ps"] = kvco / gain * area_model / f0 * 1e12
    return figures


def measure(sim):
    parameters, currents = loop.block_parameters(sim, N)
    p, presets = characterise.choose(parameters, N, currents)
    p = characterise.charge_table(sim, p, presets["icp_code"], presets["vctrl_v"], currents)
    filters = pump.filter_values(sim)

    # the lock runs near lock carry the idle pump and filter, which the table has taken out
    near = [run[1] for run in pump._charge_runs(sim, presets["vctrl_v"], filters, presets["icp_code"])]
    near_offsets = set(characterise.LONG_OFFSETS_S)
    idle = float(np.mean(near) - np.mean([c for o, c in zip(p.charge_offsets_s, p.charge_c) if o not in near_offsets]))

    times, bleed, dacout_peak = characterise.bleed(sim, presets["dac_code"], filters)
    figures = {"icp_code": presets["icp_code"], "dac_code": presets["dac_code"], "vctrl_v": presets["vctrl_v"],
               "icp_ua": presets["icp_a"] * 1e6, "idle_charge_fc": idle * 1e15, "dacout_peak_v": dacout_peak,
               "regulator_tau_ns": p.regulator_tau_s * 1e9, "regulator_gain": p.regulator_gain_v_per_v}
    figures.update({f"bleed_{time * 1e9:.0f}ns_na": current * 1e9 for time, current in zip(times, bleed)})
    figures.update(sequence(sim, p, presets, filters, idle))
    figures.update(large_offsets(sim, p, presets, filters, idle))
    figures.update(kicks(sim, p, presets, filters))
    figures["cpu_s"] = sim.cpu_seconds
    return figures
