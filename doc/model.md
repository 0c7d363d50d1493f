# Loop model

The loop model (`dorac/model.py`) advances the PLL from one PFD event to the next. Between events the filter follows its linear equations exactly, the regulator is a first-order lag at its measured loop-gain crossover with its measured follower gain, and the ring's phase integrates the measured frequency against vctrl of the chosen band. fb reaches the PFD one measured loop latency after the ring edge that completes the count. The PFD applies its measured reset delay, and the pump its measured charge against phase offset and its leakage on vctrl. Every parameter comes from transistor decks that the model bench (`signoff sim signoff/dorac.toml model`) runs at the corner being judged. The bench then calibrates band, DAC and pump code for every N from 8 to 16 with searches of its own, which differ from the logic's as the datasheet's Loop dynamics section sets out, and prints the rows below.

## Parameters

| Parameter | Deck | tt |
|---|---|---|
| f(band, vctrl), 8 bands at 0.85, 0.9875 and 1.125 V | ring, regulator and level shifter, one rising vctrl staircase that reads every band at each level | 233 to 942 MHz |
| f either side of each N's locking vctrl | the same chain, one rising run of pairs 50 mV apart | 615 to 1211 MHz/V at lock over N |
| R, C1, C2 | filter admittance from an AC run | 4.00 kOhm, 115.5 pF, 2.04 pF |
| R with the fast-lock switch closed | the same AC run with `fast` high, fitted up to 50 MHz | 2.30 kOhm |
| charge that the fast-lock switch leaves on vctrl and on C1 as it opens and as it closes | filter alone from its operating point at 0.85 to 1.25 V, each edge against a run with the switch held (`characterise.fast_switch`) | 0.65 fC or less on either node over 0.85 to 1.25 V |
| pump current for each code, up and down | pump at vctrl 1.05 V | 14.9 to 125.4 uA |
| DAC level for each code | DAC operating points | 0.753 to 1.371 V |
| PFD reset delay | PFD with ref and fb in step | 279 ps |
| pump charge against offset, leakage on vctrl | pump bench's lock runs at the N = 16 pump code and locking vctrl (`pump.charge_characteristic`) | code 4 at 0.995 V, -1.31 fC at zero offset, 66.0 uA slope, -0.02 nA |
| pump charge for pulses of 2 ns | the same lock deck with fb 2 ns late and 2 ns early in every cycle (`characterise.with_long_pulses`) | 0.843 (UP) and 0.861 (DN) of ideal pulses of the static currents |
| dac bleed into C1 | filter and dac alone, preset released and the dac switched off 20 ns later, current from the filter's charge over 3 us (`characterise.bleed`) | 476 nA at 100 ns, 54 nA at 1 us, 259 fC in all |
| regulator crossover and vreg over vctrl | regulator with its feedback gate on an injection source, ring as load | 23.6 MHz, 1.16 |
| start delay, vreg trajectory | wake deck | 101.5 ns |
| loop latency, edge shift after the sector buffer starts | wake deck, grid deck and a divider deck | 2.25 ns, -6.5 ps |

The two fast-lock rows come from the model bench at tt on e7a2117 (`signoff sim signoff/dorac.toml model --corner tt -j 1`, schematic filter).

The pump's table holds the charge of the pulses alone. The model adds, at the end of each PFD cycle, the difference between the table and ideal pulses of the table's own currents, so the table sets the static offset near lock while large errors follow the long-pulse points, between which the difference is interpolated. The leakage flows through the whole cycle as a current of its own. The dac's bleed flows into C1 from the dac's switch-off, which the logic makes on the edge that releases the preset and the dividers.

Each measurement is taken at one operating point, listed below. Each N relocks on the pump table of its own pump code.

| Measurement | Operating point |
|---|---|
| tuning table | every band at each level |
| pair | the band that calibration chooses for that N, 25 mV either side of its locking vctrl rounded to 5 mV |
| pump charge table | pump code and locking vctrl of the N = 16 calibration; for the relock, each other code that calibration picks and each fast-lock code, at the mean locking vctrl of the N that pick it, with the fast-lock switch open |
| dac bleed | DAC code of the N = 16 calibration |
| regulator crossover and noise | band and locking vctrl of the N = 16 calibration |
| wake trajectory and latency | band and DAC code of the N = 16 calibration |
| stale-code tables | band of the N = 16 calibration at 0.80, 1.025 and 1.25 V, at 1.71 V and 125 C and at 1.89 V and -40 C |

## Tuning table

The table comes from one transient on the ring bench's chain with the band bits driven from the deck. vctrl rises from 0.85 to 1.125 V in two steps, and at each level every band is read in turn, in alternate order, so a vctrl step never coincides with a band switch. vreg then slews across the range once, and a band switch moves it by less than a millivolt. The regulator pulls vreg up quickly but only the ring discharges it, so vctrl only rises. vreg starts from an `.ic` 50 mV below 1.2 times the first level. The top level lies just above the DAC's mid-code level at ff (1.12 V), because nearer the rail vreg settles slowly, and beyond its end levels the table extends linearly.

Every wait is a fixed time plus a number of time constants of the regulator's loop-gain crossover, which is measured just before the run with the ring in band 0 at 0.9875 V (6.8 ns at tt). The first read waits longest, because after the ring starts at 1.71 V and 125 C its current keeps falling for about 100 ns and vreg creeps with it.

| Wait | Fixed | Time constants |
|---|---|---|
| before the first read, also of a stale-code table | 40 ns | 6 |
| after a band switch | 8 ns | 1 |
| after a vctrl step | 25 ns plus 250 ns per volt of step | 2 |

Bands 3 to 7 are read over 20 ns at the lowest level and every other point over 10 ns. A run in which any window holds fewer than two periods of its band is repeated with every read window twice and then four times as long. The movement of vreg across a window is its mean over the window's last period less its mean over the first, and a run in which any window moves 0.1 mV or more is repeated with every wait twice and then four times as long. Each repeat is counted on its own, and the run fails when either count runs out. The bench prints the largest movement as `tuning_vreg_movement_mv` and the time constant as `tuning_settling_tau_ns`.

The gain at lock comes from a pair of points 25 mV either side of each N's locking vctrl, with the pair centred on a 5 mV grid so that locks close together in different bands share a level. All pairs are read in one rising run with the same waits and the same check over 6 ns windows (`pairs_vreg_movement_mv`). In the band that calibration chooses for an N, the pair replaces any table point between its two points, so the DAC search, the locking vctrl, the gain and the relock all follow the pair there. The gain at lock is the slope between the two points, and `kvco_nN_mhz_per_v` prints it beside the table's own slope at the same vctrl (`kvco_table_nN_mhz_per_v`). The stale-code tables use the same staircase at their own rail and temperature, with the regulator's time constant measured there (`stale_vreg_movement_mv`).

The bench writes its parameters without the pairs as `loop_parameters.json`, which `make logic-params` copies for the logic bench, because the logic measures its own gain on the plant's table.

## Wake

The wake deck starts from standby with every enable low and vctrl held on the filter (DAC enabled, preset closed at the N = 16 code). At 2 ns the bias, regulator, ring, level shifter, sector buffer with its strong leg and the coil switches are enabled together, each from its own kit buffer. At 330 ns the strong leg is turned off, and the deck runs to 390 ns. Its settled figures (ring frequency, vreg, vctrl) are read over the last 24 ring periods before the strong leg turns off, the ring-to-tap delay over the last 8 tap edges, and vclk over 8 ring periods. The deck holds the sector netlist (buffer, grid, coils and switches, local buffers, tap), so vclk and the grid edge move as they would in the loop. It gives the start delay, the vreg trajectory and the latency, and in resonant mode it is the control that shows a ring start with the buffer and its strong leg driving the grid from the wake.

The grid deck repeats the start as the logic runs it in resonant mode. The coil switches close at the wake with the grid hold released, `strong` stays low, and the sector buffer is enabled after the logic's start count of 11 reference cycles, which the deck refuses when the start delay is longer. The deck runs 60 ns past the buffer's start with the same 40 ps largest step. Each coil's current is read across the series resistor of its model, and the midrail at `mid`. The bench prints the peak current of each coil and the midrail's lowest and highest level over three spans.

| Prefix | Deck | Span |
|---|---|---|
| `wake_` | grid deck | from the wake to the end |
| `wake_coils_only_` | grid deck | from the wake to the buffer's start |
| `wake_at_once_` | wake deck | from the wake to the strong leg's turn-off |

The start delay is the time from the wake to the first ring edge after which every ring cycle stays within 5 % of the settled frequency. The release of the dividers comes from the logic's wake sequence (`wake_close_ns`), and relock is counted from the wake. From the release the model adds vreg's remaining departure from its settled level, read from the wake deck over whole ring periods, to the regulator state. In resonant mode it also adds the change of the ring-to-tap delay after the sector buffer starts, read from the grid deck relative to its value at the end of that deck. The first tap edge after the enable is left out, because the buffer can make it from the enable rather than from a clk edge. The change is applied from the release, which comes no earlier than the buffer's start.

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

The stored DAC code is kept through standby. The N = 16 band is tuned at 1.71 V and 125 C and at 1.89 V and -40 C (rail and `option temp` set in the deck, process and passives of the corner), at 0.80, 1.025 and 1.25 V on the staircase described above. The DAC code is found at one pair, its level scaled to the other rail, and the loop woken there with that code, in both directions. `model.relock_stale_us` is the slower of the two relock times. A correction of the code on a wake, from an open-loop count before the release and the gain that calibration stores, has been measured on the model alone (the note "Relock over 2 us with a stale DAC code").

## Fast lock

From the divider release the logic holds the fast code and the filter's fast-lock switch for `FAST_CYCLES` (100) reference cycles (document "Control logic", section Fast lock). `simulate` takes them as a `FastLock`: the filter's R is the fitted fast value and the pump runs the fast code's currents and charge table until the ref edge on which the logic returns them, index 99 of the model's ref edges with the first comparison as 0, since the logic loads its count on the release edge one period before the first comparison. A PFD cycle keeps the code it started with, and the filter's R changes at that ref edge. The relock rows (`relock_us`, `relock_stale_us`) are computed with the mode on, because the control register enables it from reset. The bench also prints, for each N, the relock with the mode off (`relock_normal_nN_us`), the fast code with the crossover and phase margin of the fast settings (`fast_icp_code_nN`, `fast_bandwidth_nN_mhz`, `fast_phase_margin_nN_deg`), and the largest error at the PFD over the last two fast cycles and from the switch-back to 400 cycles (`fast_release_error_before_nN_ps`, `fast_release_error_after_nN_ps`), which show what the return does to the lock.

A charge that the switch leaves on vctrl is turned by C2 (2 pF) into a pulse that relaxes into C1 through R within about 8 ns, and the regulator passes that pulse to the ring, so it moves the ring's phase even when the net charge on the filter is zero. The model therefore carries the charge that each edge leaves on each of the two nodes, as a table against vctrl (`fast_switch_levels_v`, `fast_open_vctrl_c`, `fast_open_c1_c`, `fast_close_vctrl_c`, `fast_close_c1_c`). `simulate` adds the closing's charges at the release and the opening's at the switch-back as steps of both node voltages, interpolated at the vctrl of that instant and held beyond the end levels (`model.switched`). The filter, the regulator's lag and the ring's phase then carry the pulse as they carry the pump's. The logic bench's plant applies the same steps on the logic's `fast_lock` edges, except while the dac presets the filter.

The bench measures the tables on the filter alone at 0.85, 0.95, 1.05, 1.15 and 1.25 V (`characterise.fast_switch`). The filter starts from its operating point at the corner's temperature with vctrl held by an ideal switch, which releases it 3 ns before the edge, and each edge is compared with a run in which the fast-lock switch stays put. The total charge comes from the final levels of both nodes. The share on vctrl comes from the area of vctrl's departure from its final value, which for a charge q_v on C2 and q_c on C1 is (q_v/C2 - (q_v + q_c)/(C1 + C2)) x R C1 C2/(C1 + C2), with the R that holds after the edge (the fitted R after an opening, the fast R after a closing). The area is read over 12 filter time constants. A run whose departure still holds 0.1 % of its peak at the end is repeated over 24 and then 48 time constants, and the bench fails after that. Known charges put in by triangular current pulses (+25 fC on vctrl and -15 fC on C1 at 1.05 V, once with the switch held open and once held closed) must be recovered within 3 % of the larger one, or the bench stops (`fast_switch_check_error_pct`). `model.switch_kick` gives the shift of the fb edges that one edge causes on its own, with no pump current and the ring's rate from the band's curve, and the bench prints it for each N at the locking vctrl (opening) and at the DAC level (closing) as `fast_switch_kick_open_nN_ps` and `fast_switch_kick_close_nN_ps`, with the largest magnitude as `fast_switch_kick_ps`. A negative shift is an early fb edge. The row `fast_switch_kick` holds it within 5 ps.

The switch sits on C1's node with trims on its inner node (document "DORAC clock generator datasheet", section Fast lock), so each edge leaves a fraction of a femtocoulomb on either node. The model bench on e7a2117 (`signoff sim signoff/dorac.toml model --corner X -j 1`, model with parameters from the block decks and the extracted ring, filter schematic) gives the charges below. The known charges came back within 0.13 % at tt, 0.27 % at ss and 0.06 % at ff.

| Edge and node | tt at 0.85, 0.95, 1.05, 1.15, 1.25 V (fC) | ss at the same levels (fC) | ff at the same levels (fC) |
|---|---|---|---|
| opening, vctrl | -0.16, -0.07, +0.10, +0.13, -0.02 | +0.16, +0.28, +0.26, +0.10, +0.10 | -0.36, -0.42, -0.37, -0.18, -0.11 |
| opening, C1 | +0.28, +0.20, +0.05, +0.04, +0.22 | -0.10, -0.20, -0.15, +0.04, +0.08 | +0.55, +0.59, +0.55, +0.37, +0.33 |
| closing, vctrl | -0.28, -0.14, +0.04, +0.25, +0.47 | -0.31, -0.17, +0.01, +0.21, +0.41 | -0.28, -0.13, +0.06, +0.27, +0.51 |
| closing, C1 | +0.16, +0.02, -0.18, -0.41, -0.65 | +0.26, +0.09, -0.12, -0.35, -0.59 | +0.11, -0.03, -0.23, -0.46, -0.73 |

| Figure (same runs) | tt | ss | ff |
|---|---|---|---|
| kick of the opening over N (ps) | -0.52 to +0.45 | -2.17 to -0.44 | +1.09 to +2.66 |
| kick of the closing over N (ps) | -0.13 to +0.48 | -0.72 to +1.24 | -0.49 to +0.45 |
| largest error over the last two fast cycles over N (ps) | 3.8 to 8.2 | 17.9 to 31.2 | 2.8 to 8.8 |
| largest error from the switch-back over N (ps) | 14.9 to 22.7 | 45.0 to 56.4 | 7.3 to 21.1 |
| relock over N (us) | 0.72 to 0.90 | 0.74 to 1.24 | 0.68 to 0.76 |
| relock with the mode off over N (us) | 1.02 to 1.48 | 1.46 to 2.32 | 1.02 to 1.16 |
| relock_stale (us) | 1.44 | 1.98 | 1.20 |
| CPU of the bench (s) | 953 | 1168 | 1317 |

The error from the switch-back stays within 57 ps at every corner and N, so the relock is that of the fast lock alone. The whole transistor loop through a wake (`make relock-whole`, document "Whole transistor loop through a wake") checks the model through the switch-back.

On a loop with no tail (ideal pump, no bleed) the fast settings settle a 2 ns error slightly later than the normal loop, because their phase margin is lower (about 50 against 61 degrees). The fast lock pays where a charge holds the error off for microseconds, as the dac's bleed and the pump's standing charge do at ss (note "What slows the relock at ss").

## Acquisition

The whole transistor loop from presets at N = 16 (`make loop-whole`, document "Whole transistor loop from presets") is the model's check on a large error. The model is started from the run's own codes, vctrl and first error, and judged on the reference cycle from which the error stays within 100 ps, to 20 % of the transistors' cycle.

| Corner | transistors | model | model before the two additions below |
|---|---|---|---|
| tt | 57 | 61 (7.0 %) | 44 (22.8 %) |
| ss | 85 | 90 (5.9 %) | 57 (32.9 %) |
| ff | 40 | 40 (0.0 %) | 30 (25.0 %) |

The transistors' and the model's figures come from `make loop-whole` on 082e3f2; the column before the additions is the model on the parameters of the earlier runs, whose transistor figures were the same (57, 85 and 40).

Two mechanisms that only a large error shows were missing. The pump delivers 13 to 21 % less than its static currents in pulses of 2 ns, which the lock runs within 50 ps of lock cannot see, so the charge table holds a lock run at each of -2 and +2 ns (note "Pump charge for long pulses"). The dac's switch-off lifts `dacout` above the rail, and the wide low-threshold preset switches leak it into C1 for microseconds, from 1.4 uA just after the switch-off to 19 nA after 2.8 us at tt, which holds the frequency up once the error has crossed zero (note "Acquisition slowed by the dac's switch-off"). The regulator passes the first pulses within 2 % of its first-order lag and the latency does not move at large errors (notes "Regulator and ring after the first pump pulses" and "Loop latency at large phase errors"), so both stay as they were.

The settled offset, 18 to 29 ps more negative in the transistor loop than in the model on the former pump bench, which drove the PFD's fb input from a kit inverter on an ideal rail, is now within 0.9 to 3.2 ps of the model's at every corner, since the bench builds fb as divm does (note "Pump bench drives the PFD as the core does"), and the model now settles 4 and 5 cycles later than the transistors at tt and ss, and on the same cycle at ff, where it settled earlier.

The two additions move the relock, which starts with the same release. The model bench with them (`signoff sim signoff/dorac.toml model --corner X` on f04ebb1 at tt, e7d72f0 at ss and ff) gives:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| relock, every N (us) | 2 or less | 1.04 to 1.34 | 1.14 to 1.90 | 0.96 to 1.06 |
| relock_stale at N = 16 (us) | 2 or less | 2.36 (not met) | 3.34 (not met) | 1.82 |
| phase_margin, every N (deg) | 55 or more | 60.62 to 61.87 | 59.66 to 61.93 | 59.87 to 60.23 |
| CPU of the bench (s) | | 427 | 544 | 553 |

The worst relock at ss, 1.90 us at N = 11, still meets the row but no longer the 1.6 us that the relock budget holds at ss. Since then the pump's lock decks start from their own operating point (note "Pump lock runs started on a false operating point"), and the clean-clone run of `.ci/run` on 1899bb2 reads relock 1.50 to 2.34 us at ss, over the 2 us row at N = 10, 11, 13, 15 and 16 (note "Relock at ss on the corrected charge tables"), with tt 1.06 to 1.50 us and ff 1.02 to 1.12 us. The fast lock brought it to 0.72 to 0.90 us at tt, 0.74 to 1.24 us at ss and 0.68 to 0.74 us at ff while the model carried the switch as one charge on C1 (note "Fast lock for the relock"). With the switch's charge on each node the relock is set by the switch-back (section Fast lock). The phase margin does not change, because the additions act only at large errors and after a release.

The loop bench's step comparison uses the same charge table, and `model_agreement` reads 7.31 % at tt with it (`signoff sim signoff/dorac.toml loop --corner tt` on cd34c74), against about 12 % before. The two lock runs add about 6 s of CPU each at ss to every charge table, about 1 CPU-minute to the model bench at ss and less at tt and ff, and 12 s a corner to the loop bench, about 2 to 3 CPU-minutes of CI in all.

## Results

The figures come from the model bench on commit d813fb1 in the runs that `make logic-params` makes (`signoff sim signoff/dorac.toml model --corner X` at tt, ss and ff, model with parameters from the block decks and the extracted ring, grid deck on the schematic sector). The release of the dividers is the logic's own, 280 ns after the wake pin in bypass mode and 300 ns in resonant mode.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth, every N | 1.5 to 3.0 MHz | 1.74 to 2.03 | 1.74 to 2.06 | 1.77 to 2.02 |
| phase_margin, every N | 55 deg or more | 60.62 to 61.87 | 59.66 to 61.93 | 59.87 to 60.23 |
| relock, every N | 2 us or less | 1.12 to 1.28 | 1.16 to 1.56 | 0.90 to 1.16 |
| jitter at 800 MHz (estimate) | 12 ps or less | 4.22 | 4.04 | 3.29 |
| relock_stale at N = 16 | 2 us or less | 2.32 (not met) | 3.24 (not met) | 1.60 |
| gain at lock at N = 16 (MHz/V) | | 1164 | 754 | 1064 |
| largest vreg movement, table and pairs (mV) | under 0.1 | 0.0005, 0.0016 | 0.0014, 0.0043 | 0.0002, 0.0006 |
| CPU of the bench (s) | | 472 | 531 | 567 |

| Figure | tt | ss | ff |
|---|---|---|---|
| start delay (ns) | 146.1 | 185.2 | 137.0 |
| sector buffer enabled after the wake (ns) | 220 | 220 | 220 |
| relock, worst N (us) | 1.28 (N = 10) | 1.56 (N = 12) | 1.16 (N = 8) |
| stale wake's frequency error, cold and hot (%) | +24.5, -17.8 | +26.8, -18.1 | +23.1, -16.3 |
| peak current of each coil, grid deck (mA) | 17.3 | 16.2 | 19.7 |
| midrail, grid deck (V) | 0.78 to 0.99 | 0.70 to 0.93 | 0.81 to 1.05 |
| peak current of each coil, buffer and strong leg at the wake (mA) | 58.5 | 55.2 | 65.5 |
| midrail, buffer and strong leg at the wake (V) | -0.01 to 1.21 | 0.00 to 1.29 | -0.01 to 2.29 |
| edge shift after the buffer starts (ps) | -6.5 | 13.1 | 4.5 |
| CPU of the pump tables of the other codes (s) | 27 | 108 | 69 |

The relock is the release plus each corner's settling, which does not depend on the release once the ring has started, and the worst relock keeps the 1.6 us that the relock budget holds at every corner. Each N relocks on the pump table of its own code (the note "Relock on the N = 16 pump table"). The stretch row cannot be met at ss with any release (the note "Relock stretch out of reach at ss"). The grid deck and the control are compared in the note "Ring start drives the grid through the decoupling resonance".

In the earlier `make logic-params` run, before the grid deck and the shortened wake, the gain at lock at N = 16 was 1288, 842 and 1159 MHz/V at tt, ss and ff. At ss and ff that gain can be set beside the ring bench's own gain from 25 mV either side of its 800 MHz point (`signoff sim signoff/dorac.toml ring --corner X`), which lies in the same band within 2 mV. The ring bench gives 854 MHz/V at ss (band 0, 1.096 V) and 1149 MHz/V at ff (band 2, 1.035 V), so the model reads 1.4 % lower at ss and 0.9 % higher at ff. At tt the ring bench's point is in band 1, where the model has no pair at the same vctrl.

At the crossing ss_cold (`make crossings` on 1221922, `doc/crossings.md`) the bench runs to its end. Bandwidth is 1.72 to 2.16 MHz and phase margin 57.7 to 60.9 degrees. Relock is 1.18 to 1.69 us, the worst at N = 10, which runs at pump code 2 on that code's own table (a static offset of 36.4 ps), and relock_stale is 3.19 us. The ring started 218.5 ns after its enable there, 1.5 ns inside the logic's start count, and after the regulator's faster start it starts at 157.6 ns (note "Regulator held at 0 V after its enable"). The bench took 498 s of CPU there.

The jitter shares at tt are ring 1.83 ps, regulator 3.08 ps, filter 1.87 ps, bias 0.97 ps, pump 0.70 ps and dividers 0.10 ps (rms, each alone).

The closed-loop -3 dB bandwidth and the peaking for every N are printed as `closed_loop_bw_nN_mhz` and `peaking_nN_db`. At tt they are as follows (the same run), with the gain at lock from the pair beside the table's slope at the same vctrl.

| N | band | pump code | vctrl (V) | gain at lock (MHz/V) | table slope (MHz/V) | crossover (MHz) | margin (deg) | closed-loop -3 dB (MHz) | peaking (dB) | relock (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 5 | 3 | 1.030 | 615 | 603 | 1.80 | 61.7 | 3.09 | 1.31 | 1.16 |
| 9 | 4 | 3 | 1.040 | 668 | 659 | 1.74 | 61.9 | 2.95 | 1.34 | 1.12 |
| 10 | 3 | 3 | 1.013 | 774 | 749 | 1.82 | 61.6 | 3.11 | 1.30 | 1.28 |
| 11 | 2 | 3 | 0.992 | 878 | 832 | 1.87 | 61.4 | 3.24 | 1.28 | 1.24 |
| 12 | 2 | 4 | 1.050 | 836 | 832 | 1.95 | 61.0 | 3.44 | 1.24 | 1.20 |
| 13 | 1 | 3 | 0.981 | 1029 | 1092 | 1.85 | 61.5 | 3.20 | 1.28 | 1.12 |
| 14 | 1 | 4 | 1.031 | 980 | 961 | 1.96 | 61.0 | 3.46 | 1.24 | 1.22 |
| 15 | 0 | 3 | 0.953 | 1211 | 1265 | 1.89 | 61.3 | 3.29 | 1.27 | 1.22 |
| 16 | 0 | 4 | 0.995 | 1164 | 1095 | 2.03 | 60.6 | 3.65 | 1.21 | 1.14 |

### Relock with the start as built

The regulator now leaves 0 V within about 50 ns of its enable, and the ring starts at most 157.6 ns after it (ss_cold), so it has run for at least 62 ns when the sector buffer starts 220 ns after the enable. The start count stays at 11 cycles, and the release of the dividers stays 280 ns (bypass mode) and 300 ns (resonant mode) after the wake pin. The relock is that release plus the settling that the model gives from it. The model bench on commit 167af81 (`signoff sim signoff/dorac.toml model --corner X -j 1` at tt, ss and ff, `signoff sim signoff/sweeps/crossings.toml model --corner X --samples 0 -j 1` at the crossings) gives the following, each against the 2 us row and the 1.6 us that the relock budget holds (2 us with 20 % margin).

| Corner | Start delay (ns) | Relock over N (us) | Worst N | Over 2 us | Over 1.6 us |
|---|---|---|---|---|---|
| tt | 101.5 | 1.02 to 1.48 | 16 | none | none |
| ss | 138.3 | 1.46 to 2.34 | 11 | N = 10, 11, 13, 15, 16 | every N but 8 |
| ff | 98.5 | 1.02 to 1.16 | 15 | none | none |
| ss_cold | 157.6 | 1.13 to 1.59 | 9 | none | none |
| ff_hot_low | 90.1 | 1.46 to 1.64 | 8 | none | N = 8 |

The faster start moves the relock by at most 0.04 us against the earlier runs (tt 1.06 to 1.50 us and ss 1.50 to 2.34 us on 9029dc5, ss_cold 1.54 us and ff_hot_low 1.64 us on 082e3f2), because the release, and not the start, comes first. The misses at ss come from the settling after the release, 1.16 to 2.04 us there, which the start count cannot change. The start would allow a count of 10 cycles (200 ns, with 21 % of it left at ss_cold), which would take 20 ns from every resonant relock. That is too small to close ss, so the count keeps its wider margin.
