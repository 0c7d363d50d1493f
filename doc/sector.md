# Clock sector

The sector drives a 10 pF clock grid (kit MIM capacitors and four kit clkinv_4 local buffers, each with a 4 um by 4 um MIM load) from the sector buffer `sbuf`. Two 14.6 nH coils tie the grid to a 99 pF MIM midrail capacitor, each through its own `coilsw`. With the coils in, the calculated resonance is about 615 MHz (7.3 nH against the grid in series with the midrail capacitor), and the small stage of the buffer only has to supply the tank's loss. In bypass mode the coils are switched out and the strong leg drives the grid as a plain capacitor. A kit and2_2 on its own supply takes the feedback clock from the grid, gated by `en`. The netlist is in `spice/sector.spice`.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | clock from the level shifter, vclk swing |
| strong | in | enables the strong leg (1.8 V logic) |
| en | in | runs the buffer and the fb tap; low stops both |
| coil_on | in | closes both coil switches through the gate driver (one input of 2.9 to 6.3 fF) |
| grid | out | clock grid |
| fbtap | out | buffered grid for the divider, low while en is low |
| vdd_sbuf | supply | final stages of the buffer and the grid hold |
| vdd_vclkf | supply | pre-driver filter |
| vdd_coilsw | supply | coil switch gate driver and midrail keepers |
| vdd_local | supply | local buffers |
| vdd_tap | supply | fb tap, tied to the core's filtered divider rail `vdiv` in `dorac` |
| vss | ground | |

## Modes

| mode | coil_on | strong | range |
|---|---|---|---|
| resonant | high | low | 600 to 800 MHz (N 12 to 16) |
| bypass | low | high | 400 to 550 MHz (N 8 to 11) |
| stopped | any | any | en low, grid undriven |
| standby | low | any | en low, grid held at ground |

A mode change stops the buffer (en low) for at least 200 ns before coil_on moves, and during that stop the coils hold the grid at the midrail. The standby entry is en low, then coil_on low 200 ns later. The grid hold is enabled only while both en and coil_on are low, so the grid is never pulled away from the midrail while a coil connects it there.

## Sector buffer

The pre-drivers run from vclk, which `vclkf` derives from the rail through 31 ohm of res_high_po and 3.5 nF of nfet gate capacitance (corner 1.5 MHz at tt). The capacitance, not the resistor, sets the corner because the strong leg's pre-drivers draw 3.6 to 4.1 mA, and the strong leg's pfet gate rises only to vclk. Each leg has its own pfet and nfet gate chains, gated by a NAND and a NOR so that a disabled leg has both final devices off. The chains taper by 4 into the final devices.

| leg | nfet | pfet | series resistor | enabled by |
|---|---|---|---|---|
| small | 200 um | 500 um | 12.5 ohm | en |
| strong | 260 um | 650 um | none | en and strong |

The series resistor carries most of the small leg's output resistance, so the grid's mean level follows the rail and the grid phase depends less on it.

## Coil switch and damping

Each `coilsw` contains a 5000 um nfet_01v8_lvt between the coil end and the midrail, with its gate on `on` and its body on vss. Its source sits at half the rail, which is why the lvt device and its width are needed (0.7 ohm at tt, 1.4 ohm at ss). Two 200 kohm res_xhigh_po resistors hold the midrail at half the rail (4.5 uA per switch).

The open switch leaves 2.1 to 3.0 pF on the coil end, which with the coil forms a stub near 850 MHz. In bypass mode a 75 ohm res_high_po across each coil damps it. The resistor is in series with a pass gate (nfet 24 um, pfet 48 um) that conducts only while coil_on is low, so it carries no current in resonant mode. Across the coil the resistor sees only the stub's current, where a resistor from the coil end to the midrail would see the whole grid swing.

## Coil switch gate driver

The switch gates and the damping gates are driven by `coildrv` inside the sector, on `vdd_coilsw`, so the logic's `coil_on` sees one small input. Its output `on` drives both switch gates and the damping pfets, and `off` drives the damping nfets. The grid couples into the gates through the switches' gate-drain capacitance. In bypass mode the open switch's coil end swings from about -0.48 to +2.64 V at 700 MHz, and each switch has 1.23 pF from gate to drain, rising to 3.7 pF with the drain at -0.45 V. That is about 4.3 pC a half cycle into each gate, 19 mA peak for both. The damping pfets add 34 fF each while on. In resonant mode the coil ends stay within about 0.12 V of the midrail, and the switch channels (about 4.1 pF of gate capacitance each) carry that ripple into the gates.

| device | size | reason |
|---|---|---|
| MN1, MP1 | 1 um, 2 um | one small input (3.6 fF low, 2.9 fF high, 6.3 fF at the switching point, tt, ac run) |
| MN2, MP2 | 1 um, 2 um | keeps the driver non-inverting |
| MN3, MP3 | 0.52 um, 1 um | weak, so that with CM the gates slew over about 10 ns |
| CM | 0.3 pF MIM, 12 um by 12 um | Miller capacitor from `on` to the final stage's input |
| MN4 | 400 um | 2.3 ohm at tt, holds the gates within 0.1 V of ground against the 19 mA from the coil ends |
| MP4 | 400 um | 9.5 ohm at tt, holds the gates within 0.1 V of the rail in resonant mode |
| MN5, MP5 | 16 um, 48 um | drive the damping nfet gates, and the pfet holds them within 0.1 V of the rail against the grid |

The gate edge is slowed on purpose. A fast edge pushes the switches' channel charge into the coil ends while the grid is stopped at the midrail, and a first cut with a 0.4 ns edge left 7.8 mA in a coil after the switches opened. The final stage's devices conduct together for part of each slow edge, which draws up to 8 mA from `vdd_coilsw` for a few nanoseconds at each mode change or standby entry. The gate net carries an estimated 100 fF of wiring.

Held at ground, the switch conducts while its coil end dips below about -0.3 V, up to 4.4 mA peak in bypass mode at 700 MHz. The gate-drain capacitance also stays on the coil end instead of moving with a gate that floats behind a weak driver. Together they cost about 1.6 mA of bypass current at 700 MHz and 3 points of bypass swing at tt (the note on the bypass swing of coil_on gives the measurements).

## Grid hold and fb tap

A kit or2_1 of en and the driven switch gates enables a kit ebufn_8 whose input is tied low, so the grid is pulled to ground only with the buffer stopped and the switches open. If a switch still conducts while its gate falls, its coil carries no more than the hold current, which stays under 1 mA. The fb tap is a kit and2_2 of the grid and en, so it is held low whenever the buffer is stopped and draws no crossover current while the grid rests at the midrail.

## Coil model

Each coil is a pi model of ideal elements: 14.6 nH in series with r, and 60 fF in series with 100 ohm to vss at each end. The default r of 4.93 ohm gives a Q of 11 at 600 MHz with the far end grounded. The sector subcircuit passes its parameter coil_r to both coils, and the testbench sets it to 5.42 ohm and 4.51 ohm for a Q of 10 and 12.

## Testbench

The `sector` testbench (`dorac/sector.py`) drives clk from the level shifter `ls`, whose input comes from a kit clkinv_1 on a 1.2 V vreg fed by a source with 50 ps edges, and which has its own vclkf instance. The logic inputs, coil_on among them, come through kit buf_2 cells that stand for the logic's outputs. The filters and the midrail take about 100 ns to settle, far longer than a run, so every run starts with `.ic` on both vclk nodes at their loaded levels and on the midrail and the level shifter input at their running means. The loaded vclk is the rail less the filter resistance times the supply current, counting the charge the filter capacitor gives up during the window, with the capacitance and resistance taken from an ac run of vclkf at the same corner. A running point whose settled vclk lands more than 10 mV from its start is run again from the settled levels.

Each running point measures the last six cycles after 20 ns. The swing is the smallest per-cycle peak-to-peak grid voltage as a share of the rail, and each swing row takes the worst over coil Q 10, 11 and 12. The buffer current is vdd_sbuf plus vdd_vclkf, and the current ratio is the largest over the three Q values. The coil power is the mean of the inductor current less the damping current, times the grid voltage less the midrail voltage, summed over both coils.

The edge shift is the peak-to-peak movement of the grid's rising crossings of half the instantaneous rail, against the clock source, from 5 ns before to 6.25 ns after a 50 mV rail step at 800 MHz in resonant mode (Q 11). The step is applied 30 ns after the buffer starts. The pre-driver figure is the same measure at the small leg's final pfet gate crossing half of vclk, which holds the level shifter and all pre-drivers on vclk. No trend is removed, and the drift is the slope of the delays over the 5 ns before the step.

The standby entry runs at 600 MHz in resonant mode, stops the buffer 10 ns after it starts, drives coil_on low 200 ns later and runs 80 ns more. The stopped currents are averaged over the 50 ns before coil_on falls and the held currents over the last 10 ns.

The gate levels are the lowest and highest levels of the driven switch gates and of the damping nfet gates over the windows of every running point of a mode, at every coil Q (resonant at 600, 700 and 800 MHz, bypass at 700 and 500 MHz). In bypass mode the bench also prints the lowest coil end and the largest current through either open switch over the same windows.

## Results

The figures below are from `signoff sim signoff/dorac.toml sector --corner X --out build/runs/sector_X -j 1` at tt, ss and ff on dd04b7f (schematic). Swings and the current ratio are the worst over coil Q 10, 11 and 12, and the other running figures are at Q 11. The rails are 1.80, 1.71 and 1.89 V.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| current ratio at 700 MHz (%) | 28.3 | 29.8 | 30.5 | 80 (stretch 50) |
| swing, resonant, 700 MHz (%) | 107.0 | 99.3 | 112.2 | 90 |
| swing, bypass, 700 MHz (%) | 98.7 | 91.0 | 101.8 | 90 |
| swing, resonant, 600 MHz (%) | 114.0 | 108.4 | 118.2 | 90 |
| swing, resonant, 800 MHz (%) | 99.5 | 90.3 | 106.0 | 90 |
| swing, resonant, 800 MHz, Q 10 / 11 / 12 (%) | 99.5 / 99.9 / 100.2 | 90.3 / 90.6 / 90.9 | 106.0 / 106.3 / 106.6 | 90 |
| buffer current, resonant, 700 MHz (mA) | 8.51 | 8.95 | 9.05 | |
| buffer current, bypass, 700 MHz (mA) | 30.3 | 30.1 | 29.9 | |
| buffer current, bypass, 500 MHz (mA) | 19.7 | 21.2 | 19.0 | |
| coil branches, resonant, 700 MHz (mW) | 1.63 | 1.43 | 1.80 | |
| coil branches, bypass, 700 MHz (mW) | 14.7 | 13.5 | 14.6 | |
| coil branches, bypass, 500 MHz (mW) | 5.7 | 5.3 | 5.9 | |
| switch gates, resonant (V) | 1.762 to 1.840 | 1.677 to 1.746 | 1.848 to 1.933 | |
| switch gates, bypass (V) | -0.059 to +0.047 | -0.069 to +0.058 | -0.043 to +0.032 | |
| damping nfet gates, resonant (V) | -0.005 to +0.005 | -0.005 to +0.005 | -0.004 to +0.004 | |
| damping nfet gates, bypass (V) | 1.762 to 1.848 | 1.683 to 1.747 | 1.841 to 1.948 | |
| lowest coil end, bypass (V) | -0.46 | -0.43 | -0.45 | |
| open switch current peak, bypass (mA) | 4.36 | 3.78 | 4.16 | |
| edge shift, level shifter to grid (ps) | 2.85 | 3.91 | 2.23 | 5.5 |
| edge shift, level shifter and pre-drivers (ps) | 1.04 | 1.18 | 0.85 | 1.5 |
| edge drift before the step (ps/ns) | 0.007 | 0.045 | 0.001 | 0.1 |
| vclk drop, bypass, 700 MHz (mV) | 111 | 124 | 100 | 200 |
| vclkf capacitance (nF) | 3.52 | 3.49 | 3.55 | |
| vclkf corner (MHz) | 1.48 | 1.26 | 1.74 | |
| grid while stopped (V) | 0.90 | 0.84 | 0.96 | |
| local buffers, stopped / held (uA) | 86 / 0.0002 | 92 / 0.008 | 122 / 0.00003 | |
| pre-drivers, stopped (uA) | 38 | 36 | 40 | |
| buffer final stages, stopped / held (uA) | 0.0 / 0.09 | 0.74 / 2.2 | 0.0 / 0.01 | |
| fb tap, stopped (uA) | 0.00001 | 0.00001 | -0.00002 | |
| fb tap edges after the stop | 0 | 0 | 0 | 0 |
| grid fall after coil_on (ns) | 19.0 | 28.2 | 13.9 | |
| grid held, 70 to 80 ns after coil_on (V) | 0.0001 | 0.006 | 0.00001 | 0.1 |
| largest coil current after the switches open (mA) | 0.45 | 0.32 | 0.62 | 1 |
| bench CPU (s) | 65 | 60 | 79 | 300 |

Against the same bench with coil_on on the switch gates through a buf_2 (the design before the gate driver), the bypass swing at 700 MHz fell from 102.0, 96.8 and 103.0 % at tt, ss and ff, the bypass current at 700 MHz rose from 28.7 mA at tt, and the coil current after the switches open rose from 0.23, 0.13 and 0.37 mA. The edge shift fell from 3.53, 4.77 and 2.31 ps. The other rows moved by 0.3 points of swing or less. The same bench on the former design took 84 CPU-seconds at tt on the same machine that day.

Before the gate driver, the same bench was run once at two crossings, with `signoff sim signoff/dorac.toml sector --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71` (schematic). Every row holds at the fast, hot, low-supply crossing. At ss and -40 C the edge shift misses its limits, and the note on that crossing gives the cause.

| figure | ss, -40 C | ff, 125 C, 1.71 V | limit |
|---|---|---|---|
| edge shift, level shifter to grid (ps) | 6.72 | 3.29 | 5.5 |
| edge shift, level shifter and pre-drivers (ps) | 2.36 | 0.94 | 1.5 |
| edge drift before the step (ps/ns) | 0.003 | 0.003 | 0.1 |
| swing, resonant, 800 MHz (%) | 92.6 | 103.7 | 90 |
| swing, bypass, 700 MHz (%) | 98.5 | 102.1 | 90 |
| current ratio at 700 MHz (%) | 29.0 | 30.3 | 80 |
| vclk drop, bypass, 700 MHz (mV) | 108 | 103 | 200 |
| grid held, 70 to 80 ns after coil_on (V) | 0.0006 | 0.039 | 0.1 |

The vclk drop limit keeps the strong leg's pfet off while its gate sits at vclk. In a DC sweep of the kit pfet_01v8 at that size (W 650 um, nf 130, source at the rail), 200 mV of gate-source voltage gives 21 uA at ss and 2 uA at tt, where the 550 mV that a 155 ohm filter resistor would leave at ss gives 1.3 mA.

Note that near resonance the grid overshoots both rails (114 % of the rail at 600 MHz, tt), so the local buffers and the fb tap see up to about 0.13 V beyond each rail. While the buffer is stopped with the coils in, the local buffers sit at the midrail and draw their crossover current, which the 200 ns stop of a mode change bounds.

The coil branches still take about 4 to 5 mW in bypass mode at 500 MHz and 10 mW at 700 MHz. That is the open switch's 2.1 to 3.0 pF on the coil end, which the damping cannot remove. Without coil branches the buffer draws 13.7 mA at 500 MHz and 17.5 mA at 700 MHz (tt, netlist copy without coils, switches and damping), so the current ratio without them would be 48 % at tt.

## Characterisation

The sector is characterised over N at tt, ss and ff by `make modes-sector`, which runs three benches of `signoff/sweeps/modes.toml` on the schematic and writes the recorded figures, failures included, to `doc/modes_sector.md`. None of these benches gates sign-off.

The `sector_modes` bench takes N as a parameter (`--at n=N`) and runs the grid at N x 50 MHz, in resonant mode for N from 12 to 16 and in bypass mode for N from 8 to 11. Each run is one running point of the testbench above, with the same deck, start levels, 20 ns of settling and six-cycle window. The swing is the worst over coil Q 10, 11 and 12, and the other figures are taken at Q 11. The duty cycle is the grid's mean high time over its mean period, from its crossings of half the rail, and the coil current is the largest inductor current of either coil in the window.

The `sector_resonance` bench stops the buffer and drives a 1 A ac current into the grid from 10 MHz to 3 GHz at 200 points a decade (Q 11). A peak of the grid impedance is counted as a parallel resonance and a dip as a series one, each with its Q taken as its frequency over the width between its half-power points. An extremum too shallow to reach them is not counted. With the coil switches closed the peak is the clock resonance and the dip is the decoupling resonance of the coils against the midrail capacitor. With the switches open and the buffer stopped the grid hold is on, as in standby, so the parallel resistance read at 400 and 550 MHz includes the hold.

The `sector_mode_change` bench runs two mode changes at tt with the edges that `rtl/dorac_ctrl.sv` makes in POWER, one from resonant mode at N = 12 to bypass mode at N = 11 and one in the reverse direction. Each starts from a settled running point. In each, en falls, coil_on moves 12 reference cycles (240 ns) later, and en rises again 12 cycles after that. In both runs strong is high from the stop onwards, because POWER holds it high until CLOSE. The clock source moves to the new frequency while the buffer is stopped.

The clock resonance lies at 597 MHz at tt, 566 MHz at ss and 632 MHz at ff, and the decoupling resonance at 181, 170 and 193 MHz. At ss the clock resonance is below the resonant range, and the resonant swing falls from 108.7 % of the rail at 600 MHz to 90.4 % at 800 MHz, the least of every point. With the switches open the grid presents 15.3 to 19.8 pF and no resonance. The grid duty cycle stays between 48.9 and 50.6 % at every point.

While the coil switches move, the largest coil current is 0.46 mA toward bypass mode and 2.49 mA toward resonant mode (`signoff sim signoff/sweeps/modes.toml sector_mode_change --corner tt --out build/runs/mode_change_tt -j 1` on dd04b7f, schematic; 0.23 and 0.51 mA before the gate driver). Toward resonant mode the grid hold lets go only when the slowly rising gates pass the or2's threshold, and by then the switches already conduct from the midrail through the coils into the hold. The restart into resonant mode with strong still high drives a coil to 36.0 mA, against 21.5 mA in steady resonant running at 600 MHz. Over the six cycles from 20 ns after the restart the grid swings 104.9 % of the rail in bypass mode and 111.3 % in resonant mode. In these runs the switch gates stay within -0.047 to +0.044 V after the change to bypass mode and within 1.758 to 1.844 V after the change to resonant mode, while coil_on itself is a plain logic level.

![Mode change at tt](mode_change.png)

The figure shows the grid, the sum of both coil currents, en and coil_on in both mode changes (`signoff sim signoff/sweeps/modes.toml sector_mode_change --corner tt`, schematic). The whole target took 476 CPU-seconds on one core (the shell's `time`, with a load average near 9 on the 8-core machine), of which the benches' own `cpu_s` figures account for 438 s.
