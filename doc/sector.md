# Clock sector

The sector drives a 10 pF clock grid (kit MIM capacitors and four kit clkinv_4 local buffers, each with a 4 um by 4 um MIM load) from the sector buffer `sbuf`. Two 14.6 nH coils tie the grid to a 99 pF MIM midrail capacitor, each through its own `coilsw`. With the coils in, the calculated resonance is about 615 MHz (7.3 nH against the grid in series with the midrail capacitor), and the small stage of the buffer only has to supply the tank's loss. In bypass mode the coils are switched out and the strong leg drives the grid as a plain capacitor. A kit and2_2 on its own supply takes the feedback clock from the grid, gated by `en`. The netlist is in `spice/sector.spice`.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | clock from the level shifter, vclk swing |
| strong | in | enables the strong leg (1.8 V logic) |
| en | in | runs the buffer and the fb tap; low stops both |
| coil_on | in | closes both coil switches |
| grid | out | clock grid |
| fbtap | out | buffered grid for the divider, low while en is low |
| vdd_sbuf | supply | final stages of the buffer and the grid hold |
| vdd_vclkf | supply | pre-driver filter |
| vdd_coilsw | supply | midrail keepers and the damping gates |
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

The grid couples into coil_on through the gates of the 5000 um switches and the damping pass gates. In resonant mode a kit buf_2 driving coil_on let it rise to 2.33 V in the first 20 ns of the loop bench's lead-in run (tt, schematic, run outside sign-off) and decay only slowly (1.83 V after 100 ns), while a buf_8 held it within 0.15 V of the rail after 20 ns. coil_on must therefore be driven by a buf_8 or stronger, and must not share a driver with any other control.

## Grid hold and fb tap

A kit or2_1 of en and coil_on enables a kit ebufn_8 whose input is tied low, so the grid is pulled to ground only with the buffer stopped and the switches open. If a switch still conducts while its gate falls, its coil carries no more than the hold current, which stays under 1 mA. The fb tap is a kit and2_2 of the grid and en, so it is held low whenever the buffer is stopped and draws no crossover current while the grid rests at the midrail.

## Coil model

Each coil is a pi model of ideal elements: 14.6 nH in series with r, and 60 fF in series with 100 ohm to vss at each end. The default r of 4.93 ohm gives a Q of 11 at 600 MHz with the far end grounded. The sector subcircuit passes its parameter coil_r to both coils, and the testbench sets it to 5.42 ohm and 4.51 ohm for a Q of 10 and 12.

## Testbench

The `sector` testbench (`dorac/sector.py`) drives clk from the level shifter `ls`, whose input comes from a kit clkinv_1 on a 1.2 V vreg fed by a source with 50 ps edges, and which has its own vclkf instance. The logic inputs come through kit buf_2 cells. The filters and the midrail take about 100 ns to settle, far longer than a run, so every run starts with `.ic` on both vclk nodes at their loaded levels and on the midrail and the level shifter input at their running means. The loaded vclk is the rail less the filter resistance times the supply current, counting the charge the filter capacitor gives up during the window, with the capacitance and resistance taken from an ac run of vclkf at the same corner. A running point whose settled vclk lands more than 10 mV from its start is run again from the settled levels.

Each running point measures the last six cycles after 20 ns. The swing is the smallest per-cycle peak-to-peak grid voltage as a share of the rail, and each swing row takes the worst over coil Q 10, 11 and 12. The buffer current is vdd_sbuf plus vdd_vclkf, and the current ratio is the largest over the three Q values. The coil power is the mean of the inductor current less the damping current, times the grid voltage less the midrail voltage, summed over both coils.

The edge shift is the peak-to-peak movement of the grid's rising crossings of half the instantaneous rail, against the clock source, from 5 ns before to 6.25 ns after a 50 mV rail step at 800 MHz in resonant mode (Q 11). The step is applied 30 ns after the buffer starts. The pre-driver figure is the same measure at the small leg's final pfet gate crossing half of vclk, which holds the level shifter and all pre-drivers on vclk. No trend is removed, and the drift is the slope of the delays over the 5 ns before the step.

The standby entry runs at 600 MHz in resonant mode, stops the buffer 10 ns after it starts, drives coil_on low 200 ns later and runs 80 ns more. The stopped currents are averaged over the 50 ns before coil_on falls and the held currents over the last 10 ns.

## Results

The figures below are from `signoff sim signoff/dorac.toml sector --corner tt` (and `--corner ss`, `--corner ff`) on the schematic. Swings and the current ratio are the worst over coil Q 10, 11 and 12, and the other running figures are at Q 11.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| current ratio at 700 MHz (%) | 29.9 | 30.5 | 33.0 | 80 (stretch 50) |
| swing, resonant, 700 MHz (%) | 107.3 | 99.5 | 112.5 | 90 |
| swing, bypass, 700 MHz (%) | 102.0 | 96.8 | 103.0 | 90 |
| swing, resonant, 600 MHz (%) | 114.3 | 108.7 | 118.5 | 90 |
| swing, resonant, 800 MHz (%) | 99.7 | 90.4 | 106.2 | 90 |
| swing, resonant, 800 MHz, Q 10 / 11 / 12 (%) | 99.7 / 100.0 / 100.3 | 90.4 / 90.7 / 91.0 | 106.2 / 106.5 / 106.8 | 90 |
| buffer current, resonant, 700 MHz (mA) | 8.46 | 8.92 | 9.00 | |
| buffer current, bypass, 700 MHz (mA) | 28.7 | 29.4 | 27.6 | |
| buffer current, bypass, 500 MHz (mA) | 18.2 | 19.6 | 17.8 | |
| coil branches, resonant, 700 MHz (mW) | 1.66 | 1.45 | 1.84 | |
| coil branches, bypass, 700 MHz (mW) | 10.4 | 10.1 | 9.9 | |
| coil branches, bypass, 500 MHz (mW) | 4.4 | 4.1 | 4.7 | |
| edge shift, level shifter to grid (ps) | 3.53 | 4.77 | 2.31 | 5.5 |
| edge shift, level shifter and pre-drivers (ps) | 1.04 | 1.18 | 0.85 | 1.5 |
| edge drift before the step (ps/ns) | 0.007 | 0.042 | 0.001 | 0.1 |
| vclk drop, bypass, 700 MHz (mV) | 112 | 125 | 100 | 200 |
| vclkf capacitance (nF) | 3.52 | 3.49 | 3.55 | |
| vclkf corner (MHz) | 1.48 | 1.26 | 1.74 | |
| grid while stopped (V) | 0.90 | 0.83 | 0.96 | |
| local buffers, stopped / held (uA) | 87 / 0.0006 | 92 / 0.024 | 126 / 0.00003 | |
| pre-drivers, stopped (uA) | 38 | 36 | 40 | |
| buffer final stages, stopped / held (uA) | 0.0 / 0.09 | 0.74 / 2.3 | 0.0 / 0.01 | |
| fb tap, stopped (uA) | 0.00001 | 0.00001 | 0.00002 | |
| fb tap edges after the stop | 0 | 0 | 0 | 0 |
| grid fall after coil_on (ns) | 11.4 | 19.2 | 7.1 | |
| grid held, 70 to 80 ns after coil_on (V) | 0.0003 | 0.014 | 0.00001 | 0.1 |
| largest coil current after the switches open (mA) | 0.23 | 0.13 | 0.37 | 1 |
| bench CPU (s) | 247 | 202 | 200 | 300 |

The same bench was run once at two crossings, with `signoff sim signoff/dorac.toml sector --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71` (schematic). Every row holds at the fast, hot, low-supply crossing. At ss and -40 C the edge shift misses its limits, and the note on that crossing gives the cause.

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

While the coil switches move, the largest coil current is 0.23 mA toward bypass mode, which is the grid hold's current, and 0.51 mA toward resonant mode, where the switches charge the grid from ground to the midrail as they turn on. The restart into resonant mode with strong still high drives a coil to 32.3 mA, against 21.5 mA in steady resonant running at 600 MHz. Over the six cycles from 20 ns after the restart the grid swings 103.9 % of the rail in bypass mode and 111.4 % in resonant mode.

![Mode change at tt](mode_change.png)

The figure shows the grid, the sum of both coil currents, en and coil_on in both mode changes (`signoff sim signoff/sweeps/modes.toml sector_mode_change --corner tt`, schematic). The whole target took 476 CPU-seconds on one core (the shell's `time`, with a load average near 9 on the 8-core machine), of which the benches' own `cpu_s` figures account for 438 s.
