import math
import re

import numpy as np

from dorac import characterise, model
from dorac.measure import crossings, phase_errors, settled_error
from dorac.spice import SimulationError, read_operating_point, read_table

N = 16
F_REF_HZ = 50e6
T_REF_S = 1 / F_REF_HZ
PHASE_ERROR_S = 2e-9
RELEASE_S = 60e-9
RING_START_S = 5e-9
DAC_OFF_DELAY_S = 20e-9
CYCLES = 100
LAST = 40

# largest time step, a fiftieth of the grid period
STEPS_PER_PERIOD = 50
# a transient stops after this many times as many time points as its largest steps would take: the runs
# that reached their end took 1.01 (ss) to 1.07 (tt) times as many
POINT_LIMIT = 2.5

# The first PROBE_S of the release deck is run first, and the bench stops where it needs more Newton
# iterations a time point than ITERATIONS_PER_POINT: at that rate the whole loop cannot finish within the
# bench's time. In the sign-off run the probe took 4.6 iterations a point at tt, 3.0 at ss and 34.6 at ff (-40 C).
PROBE_S = 10e-9
ITERATIONS_PER_POINT = 15

PLL_SUPPLIES = ("pfd", "cp", "lpf", "dac", "bias", "reg", "vclkf", "div23", "divm", "tap")
SECTOR_BUFFER_SUPPLIES = ("sbuf", "sbuf_vclkf")
SECTOR_SUPPLIES = ("coilsw", "local")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def logic_sources(vdd, levels, edges):
    """codes and controls through kit buffers as the logic would drive them

    Constant bits share one buffer for each level, to keep the device count of the whole-loop deck down.
    Returns the source lines and the node that drives each input.
    """
    lines = ["vlogic logic 0 {vdd}"]
    for level in (0, 1):
        lines.append(f"vs_tie{level} s_tie{level} 0 {level * vdd:.4f}")
        lines.append(f"xb_tie{level} s_tie{level} 0 0 logic logic tie{level} sky130_fd_sc_hd__buf_2")
    nodes = {name: f"tie{level}" for name, level in levels.items()}
    for name, (start, switch_time) in edges.items():
        end = 1 - start
        lines.append(f"vs_{name} s_{name} 0 pwl(0 {start * vdd:.4f} {switch_time:.4e} {start * vdd:.4f} "
                     f"{switch_time + 50e-12:.4e} {end * vdd:.4f})")
        lines.append(f"xb_{name} s_{name} 0 0 logic logic {name} sky130_fd_sc_hd__buf_2")
        nodes[name] = name
    return "\n".join(lines), nodes


def loop_deck(sim, presets, stop_s, first_ref_s=None, n=N, nodesets=None):
    vdd = sim.corner.vdd
    m = (n // 2) % 8
    levels = {}
    for k, bit in enumerate(bits(presets["band"], 3)):
        levels[f"band{k}"] = bit
    for k, bit in enumerate(bits(presets["dac_code"], 6)):
        levels[f"code{k}"] = bit
    for k, bit in enumerate(bits(presets["icp_code"], 4)):
        levels[f"icp{k}"] = bit
    for k, bit in enumerate(bits(m, 3)):
        levels[f"m{k}"] = bit
    levels["odd"] = n % 2
    resonant = 1 if n >= 12 else 0
    levels.update(en_bias=1, en_reg=1, en_ls=1, en_sbuf=1, coil_on=resonant, strong=1 - resonant)

    # the pump is powered through the preset so that its replica buffer has settled; arm holds the PFD clear
    levels["en_cp"] = 1

    edges = {
        "en_ring": (0, RING_START_S),
        "preset": (1, RELEASE_S),
        "dac_en": (1, RELEASE_S + DAC_OFF_DELAY_S),
        "div_rstb": (0, RELEASE_S),
        "arm": (0, RELEASE_S),
    }

    supplies = PLL_SUPPLIES + SECTOR_BUFFER_SUPPLIES + SECTOR_SUPPLIES
    lines = ["vrail rail 0 {vdd}"]
    lines += [f"vi_{name} rail vdd_{name} 0" for name in supplies]
    sources, nodes = logic_sources(vdd, levels, edges)
    lines.append(sources)

    # reference through a kit inverter; the source idles high so ref idles low
    if first_ref_s is None:
        lines.append("vs_ref s_ref 0 {vdd}")
    else:
        lines.append(f"vs_ref s_ref 0 pulse({vdd} 0 {first_ref_s:.6e} 50p 50p {T_REF_S / 2 - 50e-12:.4e} {T_REF_S:.4e})")
    lines.append("xb_ref s_ref 0 0 logic logic ref sky130_fd_sc_hd__inv_2")

    ports = ("ref arm en_bias en_reg en_ring en_ls en_cp preset dac_en "
             "code0 code1 code2 code3 code4 code5 icp0 icp1 icp2 icp3 band0 band1 band2 "
             "m0 m1 m2 odd div_rstb strong en_sbuf coil_on near ref_lost vctrl vreg fb grid "
             "vdd_pfd vdd_cp vdd_lpf vdd_dac vdd_bias vdd_reg vdd_vclkf vdd_div23 vdd_divm "
             "vdd_sbuf vdd_sbuf_vclkf vdd_coilsw vdd_local vdd_tap 0").split()
    lines.append("xdut " + " ".join(nodes.get(port, port) for port in ports) + " dorac")
    # rshunt puts 1 Tohm from every node to ground (1 pA at 1 V), so that a node that a disabled block leaves
    # without a DC path cannot collapse the time step
    lines.append(".option method=trap klu rshunt=1e12")
    for node, volts in (nodesets or {}).items():
        lines.append(f".nodeset v({node})={volts:.6g}")
    if stop_s is None:
        return "\n".join(lines), supplies
    step = largest_step(n)
    lines.append(f".tran {step:.4e} {stop_s:.6e} 0 {step:.4e}")
    saved = " ".join(f"i(vi_{name})" for name in supplies)
    lines.append(f".save v(ref) v(fb) v(vctrl) v(vreg) v(grid) v(near) {saved}")
    return "\n".join(lines), supplies


INCLUDES = ("pll_core.spice", "sector.spice", "dorac.spice")


def largest_step(n=N):
    return 1 / (n * F_REF_HZ) / STEPS_PER_PERIOD


def operating_guess(sim, presets, includes=INCLUDES):
    """node voltages of the whole-loop deck at t = 0, solved at 27 C with the corner's models and supply

    At -40 C (ff) Newton iteration, gmin stepping and source stepping all fail on the deck's operating
    point, while at 27 C it converges. Its node voltages seed the operating point at the corner's own
    temperature through .nodeset, which only sets the first Newton guess.
    """
    circuit, _ = loop_deck(sim, presets, None)
    control = "option temp=27\nop\nset filetype=ascii\nwrite loop_guess.raw all"
    sim.run("loop_guess", circuit, control, includes=includes)
    return read_operating_point(sim.path("loop_guess.raw"))


def iterations_per_point(log):
    """Newton iterations for each accepted time point, from the rusage lines of an ngspice log"""
    found = {}
    for key in ("Transient iterations", "Accepted timepoints"):
        match = re.search(rf"^{key}\s*=\s*(\d+)\s*$", log, re.M)
        if not match:
            raise SimulationError(f"'{key}' is missing from the ngspice log")
        found[key] = int(match.group(1))
    if found["Accepted timepoints"] == 0:
        raise SimulationError("the transient accepted no time point")
    return found["Transient iterations"] / found["Accepted timepoints"]


def probe(sim, presets, nodesets, includes=INCLUDES):
    """Newton iterations a time point over the first PROBE_S of the release deck"""
    result, _ = run_loop(sim, presets, PROBE_S, name="loop_probe", includes=includes, nodesets=nodesets,
                         usage=True)
    rate = iterations_per_point(result.log)
    if rate > ITERATIONS_PER_POINT:
        raise SimulationError(f"the whole-loop deck takes {rate:.1f} Newton iterations a time point over its "
                              f"first {PROBE_S * 1e9:.0f} ns at {sim.corner.name}, above {ITERATIONS_PER_POINT}: "
                              "the loop run would not finish within the bench's time")
    return rate


def run_loop(sim, presets, stop_s, first_ref_s=None, name="loop", window=None, includes=INCLUDES, nodesets=None,
             usage=False):
    circuit, supplies = loop_deck(sim, presets, stop_s, first_ref_s, nodesets=nodesets)
    points = math.ceil(POINT_LIMIT * stop_s / largest_step())
    # the operating point falls back on 1 us of pseudo-transient where Newton iteration, gmin stepping and
    # source stepping fail, in place of ngspice's default 10 us
    control = ["optran 0 1 1 100n 1u 0", f"stop after {points}", "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(ref) v(fb) v(vctrl)"]
    if usage:
        control.append("rusage all")
    if window:
        start, stop = window
        for supply in supplies:
            control.append(f"meas tran i_{supply} avg i(vi_{supply}) from={start:.6e} to={stop:.6e}")
    result = sim.run(name, circuit, "\n".join(control), includes=includes)
    waves = read_table(sim.path(f"{name}.txt"))
    reached = waves["time"][-1]
    if reached < stop_s * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at its limit of {points} time points, "
                              f"at {reached * 1e9:.1f} ns of {stop_s * 1e9:.1f} ns")
    return result, waves


def model_error(parameters, presets, vctrl0, errors):
    """largest model-minus-transistor difference in PFD phase error, as a share of the first error"""
    ref_edges, fb_edges, _ = model.simulate(parameters, presets["band"], vctrl0, presets["icp_a"], errors[0],
                                            len(errors) + 2)
    predicted = phase_errors(ref_edges, fb_edges)[:len(errors)]
    if len(predicted) < len(errors):
        raise SimulationError("the model lost lock where the transistors did not")
    return float(np.max(np.abs(predicted - errors)) / abs(errors[0]))


def measure(sim, presets=None, includes=INCLUDES):
    parameters = None
    if presets is None:
        parameters, currents = characterise.parameters(sim)
        parameters, presets = characterise.choose(parameters, N, currents)
    vdd = sim.corner.vdd
    threshold = vdd / 2

    nodesets = operating_guess(sim, presets, includes)
    iterations = probe(sim, presets, nodesets, includes)

    # first fb edge after the dividers are released; the same deck without a reference
    _, waves = run_loop(sim, presets, RELEASE_S + 60e-9, name="loop_release",
                        includes=includes, nodesets=nodesets)
    fb_edges = crossings(waves["time"], waves["v(fb)"], threshold)
    fb_edges = fb_edges[fb_edges > RELEASE_S + PHASE_ERROR_S + 1e-9]
    if len(fb_edges) == 0:
        raise SimulationError("no fb edge after the dividers were released")
    first_ref = fb_edges[0] - PHASE_ERROR_S

    # the whole loop from presets, ref leading fb by the phase error
    stop = first_ref + (CYCLES + 0.5) * T_REF_S
    window = (first_ref + (CYCLES - LAST) * T_REF_S, first_ref + CYCLES * T_REF_S)
    result, waves = run_loop(sim, presets, stop, first_ref_s=first_ref, window=window, includes=includes,
                             nodesets=nodesets)
    t = waves["time"]
    ref_edges = crossings(t, waves["v(ref)"], threshold)
    fb_edges = crossings(t, waves["v(fb)"], threshold)
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    errors = phase_errors(ref_edges, fb_edges)
    lock_error = settled_error(ref_edges, fb_edges, LAST)

    def power(names):
        return sum(result[f"i_{name}"] for name in names) * vdd

    # model against transistors on the response to the starting phase error
    # vctrl 1 ns before the first reference edge: the first pump pulse moves it by Icp R at once
    vctrl_start = float(np.interp(first_ref - 1e-9, t, waves["v(vctrl)"]))
    comparison = {}
    if parameters is not None:
        share = model_error(parameters, presets, vctrl_start, errors[:CYCLES])
        comparison = {"model_error_pct": 100 * share}

    last_fb = fb_edges[fb_edges > window[0]]
    f_grid = N * (len(last_fb) - 1) / (last_fb[-1] - last_fb[0])
    return {
        "lock_error_ps": lock_error * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12,
        "power_mw": power(PLL_SUPPLIES) * 1e3,
        "power_with_sector_buffer_mw": power(PLL_SUPPLIES + SECTOR_BUFFER_SUPPLIES) * 1e3,
        "grid_mhz": f_grid / 1e6,
        "vctrl_locked_v": float(np.mean(waves["v(vctrl)"][t > window[0]])),
        "preset_band": presets["band"],
        "preset_dac_code": presets["dac_code"],
        "preset_icp_code": presets["icp_code"],
        "preset_vctrl_v": presets["vctrl_v"],
        **comparison,
        "probe_iterations_per_point": iterations,
        "cpu_s": sim.cpu_seconds,
    }
