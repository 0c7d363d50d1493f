import numpy as np

from dorac import characterise, model
from dorac.measure import crossings, phase_errors, settled_error
from dorac.spice import SimulationError, read_table

N = 16
F_REF_HZ = 50e6
T_REF_S = 1 / F_REF_HZ
PHASE_ERROR_S = 2e-9
RELEASE_S = 60e-9
RING_START_S = 5e-9
DAC_OFF_DELAY_S = 20e-9
CYCLES = 100
LAST = 40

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


def loop_deck(sim, presets, stop_s, first_ref_s=None, n=N):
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
    # rshunt ties the DAC's floating nodes, once it is off, to ground through 1 Tohm (1 pA at 1 V) so the time
    # step does not collapse on them
    lines.append(".option method=trap klu rshunt=1e12")
    step = 1 / (n * F_REF_HZ) / 50
    lines.append(f".tran {step:.4e} {stop_s:.6e} 0 {step:.4e}")
    saved = " ".join(f"i(vi_{name})" for name in supplies)
    lines.append(f".save v(ref) v(fb) v(vctrl) v(vreg) v(grid) v(near) {saved}")
    return "\n".join(lines), supplies


INCLUDES = ("pll_core.spice", "sector.spice", "dorac.spice")


def run_loop(sim, presets, stop_s, first_ref_s=None, name="loop", window=None, includes=INCLUDES):
    circuit, supplies = loop_deck(sim, presets, stop_s, first_ref_s)
    # the operating point may fall back on a transient; bound it to 1 us of simulated time
    control = ["optran 1 1 1 100n 1u 0", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(ref) v(fb) v(vctrl)"]
    if window:
        start, stop = window
        for supply in supplies:
            control.append(f"meas tran i_{supply} avg i(vi_{supply}) from={start:.6e} to={stop:.6e}")
    result = sim.run(name, circuit, "\n".join(control), includes=includes)
    waves = read_table(sim.path(f"{name}.txt"))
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

    # first fb edge after the dividers are released; the same deck without a reference
    _, waves = run_loop(sim, presets, RELEASE_S + 60e-9, name="loop_release",
                        includes=includes)
    fb_edges = crossings(waves["time"], waves["v(fb)"], threshold)
    fb_edges = fb_edges[fb_edges > RELEASE_S + PHASE_ERROR_S + 1e-9]
    if len(fb_edges) == 0:
        raise SimulationError("no fb edge after the dividers were released")
    first_ref = fb_edges[0] - PHASE_ERROR_S

    # the whole loop from presets, ref leading fb by the phase error
    stop = first_ref + (CYCLES + 0.5) * T_REF_S
    window = (first_ref + (CYCLES - LAST) * T_REF_S, first_ref + CYCLES * T_REF_S)
    result, waves = run_loop(sim, presets, stop, first_ref_s=first_ref, window=window, includes=includes)
    t = waves["time"]
    ref_edges = crossings(t, waves["v(ref)"], threshold)
    fb_edges = crossings(t, waves["v(fb)"], threshold)
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    errors = phase_errors(ref_edges, fb_edges)
    lock_error = settled_error(ref_edges, fb_edges, LAST)

    def power(names):
        return sum(result[f"i_{name}"] for name in names) * vdd

    # model against transistors on the response to the starting phase error
    vctrl_release = float(np.interp(RELEASE_S + DAC_OFF_DELAY_S, t, waves["v(vctrl)"]))
    comparison = {}
    if parameters is not None:
        share = model_error(parameters, presets, vctrl_release, errors[:CYCLES])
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
        "cpu_s": sim.cpu_seconds,
    }
