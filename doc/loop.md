# Loop bench

The loop bench judges the closed loop at N = 16 in resonant mode (800 MHz) at each corner. The whole transistor loop takes about an hour of CPU a corner, so the bench splits it into three runs, as the specification allows where the whole loop takes over 30 minutes. Every run uses the presets that the loop model's calibration chooses on the blocks measured at that corner, and every block fit is measured again at that corner. Nothing is shared between corners or benches.

`signoff sim signoff/dorac.toml loop --corner tt` runs the bench at one corner. `make loop-whole` runs the whole transistor loop at tt instead. That run is not part of CI.

## Block fits

The bench first measures the blocks as the model bench does (filter, pump currents, DAC levels, regulator, PFD reset and the tuning of every band) and lets the model choose the band, DAC code and pump code. A rising vctrl staircase of five levels, 60 mV apart around the model's locking vctrl, is then run on the ring bench's chain in the chosen band. It gives the grid frequency, vreg and the ring's mean current from vreg at each level. The frequency is fitted by a quadratic in vreg, and the bench fails when the fit departs from a measured point by more than 1 %. The locking vctrl and vreg come from the same staircase.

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

No node runs at the grid frequency, so the largest time step is 500 ps. The filter is preset until 60 ns and the DAC is switched off 20 ns later. A release run without a reference finds the first fb edge, and the reference then leads it by 2 ns. The run lasts 100 reference cycles, and `lock_error_ps` is the largest PFD phase error over the last 40. The run starts from its operating point at the corner, bounded at 1 us of pseudo-transient, and from the 27 C solution with `uic` where that fails.

## Ten cycles from lock

The whole transistor deck (`dorac`) is solved at 27 C with the corner's models and supply, the preset released and vctrl held at the locked level, and vreg is then set to the fitted locked level. A lead run starts from that solution with `uic` at the corner's temperature, starts the ring and releases the dividers with the PFD held clear, and runs 150 ns with a largest step of 50 ps. The grid frequency and the latency are read over its last reference period. The step run restarts from the lead's point 3 ns before an fb edge, with every node voltage and the coil currents of that point. vctrl, the C1 node and vreg are first moved by the lead's frequency error over the fitted gain. The PFD is armed between fb edges, and the reference rises one fb period after the restart, delayed by 300 ps, for ten reference cycles at 50 steps a grid cycle.

Phase errors are paired by reference-edge index. A reference edge with no fb edge within half a reference period fails the run, so a slipped cycle cannot shift the sequence.

| Figure | Meaning |
|---|---|
| `count_error` | grid edges between the first and last paired fb edges minus N for each fb period, or fb edges minus reference edges, whichever is larger in size |
| `correction_sign` | 1 when the mean phase error of the last three cycles lies between the first error and zero |
| `model_error_pct` | largest difference over the ten cycles between the model (`model.simulate` with the same step, started locked at N times the reference) and the transistors, as a share of the step |
| `step_ps` | the step as the PFD sees it, the negated first phase error |

## Ripple run

The ripple run restarts from the same point with no step, and the reference rises on the fb edge one fb period after the restart. The 1.8 V rail is fed through 0.1 Ω, in the lead and both restarted runs. Power is read over the reference cycle that starts 1 ns after the first reference edge. A square ripple of 50 mV peak to peak at 80 MHz with 50 ps edges is then added at the source, starting 1 ns after the power window. The run uses 200 steps a grid cycle and lasts nine ripple periods, and the first period is skipped.

| Figure | Meaning |
|---|---|
| `dj_pp_ps` | peak-to-peak time error of the grid's rising crossings of half the instantaneous rail over eight ripple periods, mean period removed by least squares |
| `power_mw` | every cell except the sector buffer, at the rail, before the ripple |
| `power_with_sector_buffer_mw` | the same with `sbuf` and its `vclkf` |
| `rail_ripple_pp_mv` | the ripple at the rail after the source resistance |

## Results

The table gives the sign-off runs of the bench (`signoff sim signoff/dorac.toml loop --corner X`) on the tree before the sector and ring changes of the merged main, with the reference taken 3 ns after the restart in the ripple run. Lock error comes from the settling run (oscillator and dividers behavioural), and every other figure from the transistor runs.

| Figure | tt | ss |
|---|---|---|
| preset band, DAC code, pump code | 3, 31, 2 | 0, 35, 3 |
| `lock_error_ps` | 64.2 | 164.3 |
| `model_error_pct` | 54.7 | 81.2 |
| `step_ps` | 417.9 | 453.9 |
| `count_error` | 0 | 0 |
| `correction_sign` | 1 | 1 |
| `dj_pp_ps` | 29.8 | 39.9 |
| `power_mw` | 2.36 | 2.11 |
| `power_with_sector_buffer_mw` | 23.36 | 21.94 |
| `latency_ps` | 987 | 1408 |
| `fit_residual_pct` | 0.039 | 0.017 |
| `cpu_s` | 2191 | 1997 |

At ff the sign-off run on the merged sector (before the ring re-plan) started its lead from a vreg that the stopped ring had left high, and the lead ended at 939 MHz, so its step run did not start in lock and was stopped. The settling run alone, rerun on that run's ring fit and latency (802 ps) from band 7, DAC code 27 and pump code 2, gave `lock_error_ps` 29.1 ps for 418 s of CPU. The lead now starts vreg at the fitted locked level.

After the ring and regulator re-plan of the merged main, the bench stops in its block measurements (regulator step) before any loop run.

## Whole transistor loop

`make loop-whole` sets `DORAC_LOOP_WHOLE`, and the bench then runs the whole transistor loop at tt from the presets with a 2 ns phase error for 100 reference cycles, every block as transistors. Its last recorded result is 68.4 ps (`lock_error_ps`, row `lock_typical`) for 3672 s of CPU.
