# Loop bench

The loop bench judges the closed loop at N = 16 in resonant mode (800 MHz) at each corner. The whole transistor loop takes about an hour of CPU a corner, so the bench splits it into three runs, as the specification allows where the whole loop takes over 30 minutes. Every run uses the presets that the loop model's calibration chooses on the blocks measured at that corner, and every block fit is measured again at that corner. Nothing is shared between corners or benches.

`signoff sim signoff/dorac.toml loop --corner tt` runs the bench at one corner. `make loop-whole` runs the whole transistor loop at tt instead. That run is not part of CI.

## Block fits

The bench first measures the blocks as the model bench does (filter, pump currents, DAC levels, pump charge against phase offset, regulator, PFD reset and the tuning of every band) and lets the model choose the band, DAC code and pump code. The model bench's wake deck is left out, because the locked runs take their latency from the lead. A rising vctrl staircase of five levels, 60 mV apart around the model's locking vctrl, is then run on the ring bench's chain in the chosen band. It gives the grid frequency, vreg and the ring's mean current from vreg at each level. The frequency is fitted by a quadratic in vreg, and the bench fails when the fit departs from a measured point by more than 1 %. The locking vctrl and vreg come from the same staircase.

The latency from a ring edge to fb is measured on transistors in the lead run of the locked start (below), as the ring-to-tap delay plus the tap-to-fb delay.

## Settling run

The PFD, pump, filter, DAC, bias and regulator are transistors (`spice/pll_settling.spice`). The ring, level shifter, sector and dividers are replaced by one behavioural block, `osc_divider`, that the bench writes at each corner:

| Part | Content |
|---|---|
| oscillator | XSPICE `d_osc` driven by vreg, the fitted grid frequency divided by N in 13 points over the measured vreg span |
| latency | the oscillator's output delay, the measured latency less the fb buffer's delay |
| start | a gate opened by the first oscillator fall after `div_rstb` rises, so that the first fb edge follows a whole cycle |
| fb output | a bridge with 50 ps edges into a kit `buf_2` on the divider supply |
| ring load | a current drawn from vreg, piecewise linear through the measured points |

No node runs at the grid frequency, so the largest time step is 500 ps. The filter is preset until 60 ns and the DAC is switched off 20 ns later. A release run without a reference finds the first fb edge, and the reference then leads it by 2 ns. The run lasts 150 reference cycles, and `lock_error_ps` is the largest PFD phase error over the last 40. The longest tail comes from a preset that lies half a DAC step from the lock point, which decays with the filter zero's time constant of about 23 reference cycles. The run starts from its operating point at the corner, bounded at 1 us of pseudo-transient, and from the 27 C solution with `uic` where that fails.

## Ten cycles from lock

The whole transistor deck (`dorac`) is solved at 27 C with the corner's models and supply, the preset released and vctrl held at the locked level, and vreg is then set to the fitted locked level. A lead run starts from that solution with `uic` at the corner's temperature, starts the ring and releases the dividers with the PFD held clear, and runs 60 ns at 50 steps a grid cycle. coil_on has a buf_8 of its own, because on a shared tie the grid's kick through the coil switch gates moved the band bits and drew the ring up 3 % over 150 ns. The grid frequency and the latency are read over its last reference period. The step run restarts from the lead's point 3 ns before an fb edge, with every node voltage and the coil currents of that point. vctrl, the C1 node and vreg are first moved by the lead's frequency error over the fitted gain. The PFD is armed between fb edges, and the reference rises one fb period after the restart, delayed by 300 ps, for ten reference cycles at 50 steps a grid cycle.

Phase errors are paired by reference-edge index. A reference edge with no fb edge within half a reference period fails the run, so a slipped cycle cannot shift the sequence.

| Figure | Meaning |
|---|---|
| `count_error` | grid edges between the first and last paired fb edges minus N for each fb period, or fb edges minus reference edges, whichever is larger in size |
| `correction_sign` | 1 when the mean phase error of the last three cycles lies between the first error and zero |
| `model_error_pct` | largest difference over the ten cycles between the model (`model.simulate` with the same step, started locked at N times the reference) and the transistors, as a share of the step |
| `step_ps` | the step as the PFD sees it, the negated first phase error |

## Power

Power is read in the lead, over its last reference cycle. The loop is in lock there and the PFD is held clear, so the pump draws only its standing current, as it does in lock between small corrections. The lead runs at 50 steps a grid cycle, the step run's own step, because the trapezoidal integration slows the simulated ring by about 0.4 % at 25 steps and 0.15 % at 50 against 200. The 1.8 V rail is fed through 0.1 Ω in the lead and in both restarted runs.

| Figure | Meaning |
|---|---|
| `power_mw` | every cell except the sector buffer, at the rail |
| `power_with_sector_buffer_mw` | the same with `sbuf` and its `vclkf` |

## Ripple run

The ripple run restarts from the same point as the step run with no step. An 18 ns probe at 200 steps a grid cycle, restarted from that point with the PFD held clear, first measures the grid frequency at the ripple run's step, and vctrl, the C1 node and vreg are moved by its error over the fitted gain (`ripple_probe_error_ppm`). The reference's first edge is placed on the probe's first fb edge, about 3 ns after the restart, less the reference inverter's delay measured in the step run. The PFD is armed 10 ns later, as in the step run, so its first comparison is at the next edge, one reference period on, and the loop starts near its settled phase. The 20 ns from 1 ns after the first reference edge are left without ripple, and the grid edges there show whether the restarted ring still drifts. A square ripple of 50 mV peak to peak at 80 MHz with 50 ps edges is then added at the source, 1 ns after that window and about 2 ns after the PFD's first comparison. The first ripple period is skipped and the next eight are judged. The whole run uses 200 steps a grid cycle.

| Figure | Meaning |
|---|---|
| `dj_pp_ps` | peak-to-peak time error of the grid's rising crossings of half the instantaneous rail over the eight judged ripple periods, with only the mean period removed (least-squares line) |
| `ripple_free_drift_ps` | the same measure over the ripple-free 20 ns, which must be small against `dj_pp_ps` for the restart to count as settled |
| `ripple_run_error_ps` | largest PFD phase error in the run, paired by reference-edge index |
| `rail_ripple_pp_mv` | the ripple at the rail after the source resistance |

## Results

The table gives the bench's own runs (`signoff sim signoff/dorac.toml loop --corner X`, the three corners at once on a machine running four to six jobs). Lock error comes from the settling run (oscillator and dividers behavioural), and every other figure from the transistor runs. The README's table comes from the clean-clone sign-off run instead.

| Figure | tt | ss | ff |
|---|---|---|---|
| `lock_error_ps` | 32.7 | 87.0 | 2.1 |
| `model_error_pct` | 10.2 | 44.0 | 26.7 |
| `step_ps` | 377.6 | 330.3 | 385.4 |
| `step_final_error_ps` (model) | 3.3 (37.5) | 103.5 (3.0) | -1.9 (69.8) |
| `count_error` | 0 | 0 | 0 |
| `correction_sign` | 1 | 1 | 1 |
| `dj_pp_ps` | 13.7 | 30.5 | 11.3 |
| `ripple_free_drift_ps` | 0.05 | 2.35 | 0.59 |
| `ripple_run_error_ps` | 45.9 | 68.2 | 26.0 |
| `ripple_probe_error_ppm` | 1544 | 1306 | 1711 |
| `power_mw` | 2.42 | 2.34 | 2.68 |
| CPU of the bench (s) | 1677 | 1564 | 1875 |

The ripple run now starts settled: the phase error was 0.4 ps at tt and 0.1 ps at ss at the first reference edge, while the PFD was still held clear, and 2.3 ps and 2.0 ps at its first comparison one reference period later, just before the ripple. `dj_pp_ps` is therefore the ripple's own effect, and it is still above 10 ps at every corner. At ss the transistors correct the step faster than the model and settle about 100 ps late, which the model does not predict.

## Both modes over N

The bench `modes_loop` of `signoff/sweeps/modes.toml` (`dorac/modes_loop.py`) runs the lock start, the lead and the ripple run above at any N from 8 to 16. Below N = 12 the coil switches are open and the strong leg is on, as the logic sets them in lock. N is given as `--at n=12`, and several N joined by a plus sign (`--at n=8+9`) share the run's block measurements. Each N gets its own calibrated codes, ring fit, 27 C solution, lead and ripple run, and the step and settling runs are left out. With no step run to give the reference inverter's delay, the probe before the ripple run carries one reference edge of its own, with the PFD still held clear, and the delay is read there. Where a 50 ps source edge spans a fractional number of time steps, a run that stops with its time step too small is repeated with edges of whole steps (`loop-modes-edge-time-step.md`). The lead also gives the PLL current (`pll_current_ma`, the same cells as `power_mw`) and the sector buffer's current (`sector_buffer_current_ma`, `sbuf` and its `vclkf`). `make -j 4 modes-loop` makes every run with the pump bench's nominal runs and writes `doc/modes_loop.md`. With the functions taking N, the loop bench at tt still reads the sign-off run's figures (`lock_error_ps` 29.59 ps, `model_error_pct` 10.30 %, `dj_pp_ps` 13.74 ps and `power_mw` 2.326 mW, `signoff sim signoff/dorac.toml loop --corner tt`, 1274 s of CPU). The sweep's rows are generated into `signoff/sweeps/modes_loop_rows.toml` by `python -m dorac.modes_report rows signoff/sweeps/modes_loop_rows.toml`.

## Whole transistor loop

`make loop-whole` sets `DORAC_LOOP_WHOLE`, and the bench then runs the whole transistor loop at tt from the presets with a 2 ns phase error for 100 reference cycles, every block as transistors. Its last recorded result is 68.4 ps (`lock_error_ps`, row `lock_typical`) for 3672 s of CPU, from the schematic design before the ring, regulator, pump and sector were revised and the ring was drawn. It has not been rerun on the present design.
