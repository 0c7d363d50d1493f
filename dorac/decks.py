from dorac import ring
from dorac.spice import SimulationError, read_table

T_REF_S = 1 / 50e6
EDGE_S = 50e-12
WIRE_F = 20e-15
VCTRL_RAMP_S = 1e-9
VREG_START_SHORTFALL_V = 0.05

SUPPLIES = ("pfd", "cp", "lpf", "dac", "bias")
FILTERED = {"cp": "raw_cp", "pfd": "raw_pfd"}
DAC_LADDER = (("xdac.vtop", "xdac.vbot", "dacout") + tuple(f"xdac.{name}{k}" for name in "dh" for k in range(7))
              + tuple(f"xdac.n{k}" for k in range(5)))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def logic_lines(vdd, levels, edges=None):
    """codes and controls, each through a kit buffer from a source with 50 ps edges"""
    lines = [f"vlogic logic 0 {vdd}"]
    for name, level in levels.items():
        lines.append(f"vs_{name} s_{name} 0 {level * vdd:.4f}")
        lines.append(f"xb_{name} s_{name} 0 0 logic logic {name} sky130_fd_sc_hd__buf_2")
    for name, (start, time) in (edges or {}).items():
        end = 1 - start
        lines.append(f"vs_{name} s_{name} 0 pwl(0 {start * vdd:.4f} {time:.4e} {start * vdd:.4f} "
                     f"{time + EDGE_S:.4e} {end * vdd:.4f})")
        lines.append(f"xb_{name} s_{name} 0 0 logic logic {name} sky130_fd_sc_hd__buf_2")
    return lines


def clock_lines(name, rises, stop, vdd):
    """kit inverter fed by a pwl source, so the clock rises at each of rises plus the inverter delay"""
    points = [(0.0, vdd)]
    for rise in rises:
        points += [(rise, vdd), (rise + EDGE_S, 0.0), (rise + T_REF_S / 2, 0.0),
                   (rise + T_REF_S / 2 + EDGE_S, vdd)]
    points.append((max(stop, points[-1][0] + EDGE_S), vdd))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return [f"vs_{name} s_{name} 0 pwl({text})",
            f"xs_{name} s_{name} 0 0 logic logic {name} sky130_fd_sc_hd__inv_2"]


def supply_lines(vdd):
    lines = [f"vrail rail 0 {vdd}"]
    lines += [f"vi_{name} rail {FILTERED.get(name, 'vdd_' + name)} 0" for name in SUPPLIES]

    # the pump and the PFD sit behind their rail filters, as in the core
    lines += ["xvcpf raw_cp vdd_cp 0 vcpf", "xvdivf raw_pfd vdd_pfd 0 vdivf"]

    # The disabled dac leaves its ladder floating, and at ff the operating point was found only by
    # source stepping, which failed with the filters in place and left vctrl off its initial condition.
    # Starting the ladder at 0 V lets gmin stepping converge. A deck without the dac ignores the nodeset.
    lines.append(".nodeset " + " ".join(f"v({node})=0" for node in DAC_LADDER))
    return lines


def bias_lines(enable="en_bias"):
    """bias cell with its other two outputs sunk by the diodes their consumers hold"""
    return [
        f"xbias {enable} ibias_cp ibias_reg ibias_ls vdd_bias 0 bias",
        "xload_reg ibias_reg ibias_reg 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1",
        "xload_ls ibias_ls ibias_ls 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1",
    ]


def pump_line(codes=("icp0", "icp1", "icp2", "icp3"), enable="en_cp"):
    return f"xcp up upb dn dnb {' '.join(codes)} {enable} ibias_cp vctrl vdd_cp 0 cp"


def ring_run(sim, name, levels, fastest_hz):
    """one ring transient through a list of (band, vctrl, settle, read) levels, the band inputs
    switched through kit buffers; returns the frequency in Hz read at each level

    A run whose read window holds fewer than two periods is repeated with every read two and then
    four times as long, and one whose vreg still moves across a read window with every settle two and
    then four times as long; it fails after that."""
    def attempt(read_stretch, wait_stretch):
        stretched = [(band, vctrl, wait_stretch * settle, read_stretch * read) for band, vctrl, settle, read in levels]
        return [p["frequency"] for p in ring.check_settled(_ring_run(sim, name, stretched, fastest_hz))]

    return ring.stretched(name, attempt)


def _ring_run(sim, name, levels, fastest_hz):
    vdd = sim.corner.vdd
    circuit = ring.chain(sim, 0, "vctrl vctrl 0 pwl(VCTRL)")
    static = "xring vreg logic_low logic_low logic_low "
    if circuit.count(static) != 1:
        raise SimulationError("ring chain has no static band inputs to replace")
    circuit = circuit.replace(static, "xring vreg band0 band1 band2 ")

    vctrl_points = [(0.0, levels[0][1])]
    band_points = {k: [(0.0, bits(levels[0][0], 3)[k])] for k in range(3)}
    spans = []
    time = 0.0
    for index, (band, vctrl, settle, read) in enumerate(levels):
        if index:
            vctrl_points += [(time, vctrl_points[-1][1]), (time + VCTRL_RAMP_S, vctrl)]
            for k, bit in enumerate(bits(band, 3)):
                band_points[k] += [(time, band_points[k][-1][1]), (time + EDGE_S, bit)]
        spans.append((time + settle, time + settle + read))
        time += settle + read

    circuit = circuit.replace("VCTRL", " ".join(f"{t:.6e} {v:.4f}" for t, v in vctrl_points))
    # vreg starts just below its first level, as in the model bench's tuning runs: with the ring still
    # disabled at the operating point, nothing loads the regulator, and under mismatch the operating point
    # put vreg at 1.62 V, which the ring then took 200 ns to discharge
    lines = [circuit, f".ic v(vreg)={ring.DIVIDER_GAIN * levels[0][1] - VREG_START_SHORTFALL_V:.4f}"]
    for k in range(3):
        points = " ".join(f"{t:.6e} {bit * vdd:.4f}" for t, bit in band_points[k])
        lines.append(f"vs_band{k} s_band{k} 0 pwl({points})")
        lines.append(f"xs_band{k} s_band{k} 0 0 vdd vdd band{k} sky130_fd_sc_hd__buf_2")

    step = ring.max_step(fastest_hz)
    data = sim.path(f"{name}.txt")
    control = "\n".join([f"tran {step:.3e} {time:.6e} 0 {step:.3e}", "set wr_singlescale", "set wr_vecnames",
                         f"wrdata {data} v(ls_out) v(vclk) v(vreg) v(vctrl)"])
    sim.run(name, "\n".join(lines), control)
    return ring.read_points(read_table(data), spans)
