# Loop model

The loop model (`dorac/model.py`) advances the PLL from one PFD event to the next. Between events the filter follows its linear equations exactly, the regulator is a first-order lag at its measured loop-gain crossover with its measured follower gain, and the ring's phase integrates the measured frequency against vctrl of the chosen band. fb reaches the PFD one measured loop latency after the ring edge that completes the count. The PFD applies its measured reset delay, and the pump its measured charge against phase offset and its leakage on vctrl. Every parameter comes from transistor decks that the model bench (`signoff sim signoff/dorac.toml model`) runs at the corner being judged. The bench then calibrates band, DAC and pump code for every N from 8 to 16 as the logic does, with the pump code whose crossover lies nearest 1.9 MHz, and prints the rows below.

## Parameters

| Parameter | Deck | tt |
|---|---|---|
| f(band, vctrl), 8 bands at 5 points from 0.80 to 1.30 V | ring, regulator and level shifter, rising vctrl staircase | 207 to 1252 MHz |
| R, C1, C2 | filter admittance from an AC run | 4.00 kOhm, 115.5 pF, 2.04 pF |
| pump current for each code, up and down | pump at vctrl 1.05 V | 14.9 to 126.9 uA |
| DAC level for each code | DAC operating points | 0.753 to 1.371 V |
| PFD reset delay | PFD with ref and fb in step | 278 ps |
| pump charge against offset, leakage on vctrl | pump bench's lock runs at pump code 4 (`pump.charge_characteristic`) | -0.53 fC at zero offset, 60 uA slope, -0.02 nA |
| regulator crossover and vreg over vctrl | regulator with its feedback gate on an injection source, ring as load | 21.0 MHz, 1.13 |
| start delay, vreg trajectory | wake deck | 168 ns |
| loop latency, edge shift after CLOSE | wake deck and a divider deck | 2.21 ns, -62 ps |

The pump's table holds the charge of the pulses alone. The model adds, at the end of each PFD cycle, the difference between the table and ideal pulses of the table's own currents, so the table sets the static offset near lock while large errors still follow the pulse widths. The leakage flows through the whole cycle as a current of its own.

## Wake

The wake deck starts from standby with every enable low and vctrl held on the filter (DAC enabled, preset closed at the N = 16 code). At 2 ns the bias, regulator, ring, level shifter, sector buffer with its strong leg and the coil switches are enabled together, each from its own kit buffer, as POWER does in resonant mode. At 330 ns the strong leg is turned off as CLOSE does, and the deck runs to 390 ns. The deck holds the sector netlist (grid, coils, local buffers, tap), so vclk and the grid edge move as they would in the loop.

The start delay is the time from the wake to the first ring edge after which every ring cycle stays within 5 % of the settled frequency. The logic's release of the dividers is placed two synchroniser cycles, the start delay rounded up to a reference edge, and one held cycle after the wake (240 ns at tt). Relock is counted from the wake. From there the model adds vreg's remaining departure from its settled level, read from the wake deck over whole ring periods, to the regulator state. In resonant mode it also adds the change of the ring-to-tap delay that the strong leg's turn-off leaves, relative to its value at the end of the deck.

The trajectory is measured at the N = 16 band and code and is applied at every N.

## Loop latency

The latency is the ring-to-tap delay at the end of the wake deck plus the delay from the tap edge that launches fb to fb at the PFD. The ring-to-tap delay is the sum of three stage delays (ring to level shifter output, level shifter to grid, grid to tap), each taken from the nearest earlier edge of the stage before, because the whole chain exceeds one ring period. The divider delay comes from a 30 ns deck of div23 and divm at N = 8 and 800 MHz, with two kit flip-flops standing for the PFD inputs on fb, since the fb flip-flop and its launching path are the same for every N.

## Regulator

The regulator is copied as `reg_open` with the gate of its feedback input on a port of its own (vfb), and a zero-volt injection source between the feedback divider's tap and that gate closes the loop for the operating point. The loop gain is -v(tap)/v(vfb) over 10 kHz to 3 GHz, with the ring enabled at its operating point as the load and the bias cell feeding the regulator. The crossover is the model's regulator pole. The gain from vctrl to vreg is T/(1+T) at 10 kHz divided by the divider's share (5/6). The ring's operating point is its balanced point, not an average over the cycle, so the load is an approximation.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter is an estimate from the ring's impulse sensitivity function (ISF) and `.noise` of every block. It is computed at N = 16 (800 MHz) at each corner and printed as `model.jitter_rms_ps` over 10 kHz to 25 MHz, with the share of each source.

The ISF comes from 20 triangular charge kicks of 2 fC into the first ring node in one transient, each a further twentieth of a period into its cycle and six cycles apart. The ring runs from a source at the vreg that the wake deck settles to, in the N = 16 band, with the level shifter as its load and 100 steps a cycle. Each kick's phase shift is read from the edges before and after it. The ring's noise current is then read by `.noise` at 12 bias points over the cycle, with all three nodes held at their voltages at that point. White noise adds over the cycle through the mean square of the ISF, and the excess over the white level (flicker) adds coherently through the mean of the ISF weighted by each point's noise. The three nodes add in power.

| Source | Deck | Transfer to the output |
|---|---|---|
| ring | ISF and `.noise` at the bias points | 1/(1+G) |
| regulator | `.noise` at vreg, ideal bias current | Kvco/(gain f), times 1/(1+G) |
| bias | the same decks with the bias cell, less the ideal-current runs | through vreg as the regulator, through the pump as the pump |
| pump | `.noise` into vctrl with UP and DN on | (2 pi N/Icp) G/(1+G) |
| filter | `.noise` at vctrl of the released filter | Kvco reg(s)/f, times 1/(1+G) |
| dividers and reference | `.noise` of a kit inverter pulling 25 fF through half the rail | 12 stages of edge jitter at the reference rate, G/(1+G) |

The pump conducts only for the reset overlap, so its white noise is scaled by the reset delay over the reference period and its flicker by the square of that share. G is the model's open-loop gain at the N = 16 calibration, delays and regulator pole included. The bench writes the phase noise by source as `phase_noise_CORNER.csv` in its run folder. `doc/phase_noise_tt.csv` is the tt file, and `doc/phase_noise_plot.py` draws `doc/phase_noise_tt.png` from it (install `doc/requirements.txt` first). The shaded band of the figure is the integration band.

## Stale DAC code

The stored DAC code is kept through standby. The N = 16 band is tuned at 1.71 V and 125 C and at 1.89 V and -40 C (rail and `option temp` set in the deck, process and passives of the corner), at four vctrl points. The DAC code is found at one pair, its level scaled to the other rail, and the loop woken there with that code, in both directions. `model.relock_stale_us` is the slower of the two relock times.

## Results

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| bandwidth, every N | 1.5 to 3.0 MHz | 2.03 to 2.25 | 1.98 to 2.23 | 2.03 to 2.28 | model bench, model |
| phase_margin, every N | 55 deg or more | 58.8 to 60.1 | 54.4 to 56.8 | 58.9 to 59.7 | model bench, model |
| relock, every N | 2 us or less | 0.86 to 1.16 | 0.88 to 1.56 | 0.78 to 0.96 | model bench, model |
| jitter at 800 MHz (estimate) | 12 ps or less | 3.96 | 4.91 | 3.25 | model bench, model |
| relock_stale at N = 16 | 2 us or less | 1.86 | 3.02 | 1.82 | model bench, model |
| CPU of the bench | 480 s | 509 | 483 | 739 | model bench |

The three runs were made on the re-planned band bank before the last change to `vclkf` and the sector netlist, the single-device bias start-up, the longer wake deck and the 1.9 MHz crossover target, which they do not include. The README gives the rows from the later clean-clone sign-off run on the present design (phase margin 60.6, 56.2 and 60.0 degrees, relock_stale 1.94, 3.10 and 1.88 us at tt, ss and ff). The jitter shares at tt are ring 2.26 ps, regulator 2.62 ps, filter 1.65 ps, bias 0.79 ps, pump 0.66 ps and dividers 0.11 ps (rms, each alone).

The closed-loop -3 dB bandwidth and the peaking for every N are printed as `closed_loop_bw_nN_mhz` and `peaking_nN_db`. At tt they are as follows (model bench at tt, model).

| N | band | crossover (MHz) | margin (deg) | closed-loop -3 dB (MHz) | peaking (dB) | relock (us) |
|---|---|---|---|---|---|---|
| 8 | 5 | 2.03 | 60.1 | 3.69 | 1.23 | 1.08 |
| 9 | 4 | 2.05 | 60.0 | 3.72 | 1.22 | 1.10 |
| 10 | 3 | 2.12 | 59.6 | 3.92 | 1.20 | 0.94 |
| 11 | 3 | 2.24 | 58.8 | 4.25 | 1.16 | 0.86 |
| 12 | 2 | 2.08 | 59.8 | 3.81 | 1.21 | 0.86 |
| 13 | 2 | 2.23 | 58.9 | 4.21 | 1.16 | 0.98 |
| 14 | 1 | 2.08 | 59.8 | 3.80 | 1.21 | 1.16 |
| 15 | 1 | 2.25 | 58.8 | 4.27 | 1.16 | 1.08 |
| 16 | 1 | 2.12 | 59.6 | 3.91 | 1.20 | 1.12 |
