# Loop windows fixed in nanoseconds below N = 16

## Seen

`make modes-loop` stopped at ss at N = 8, 11 and 12 with "no whole grid period in the restart probe". The probe that reads the restart's kick and rail level lasted 3 ns, and its rail is read over the ring edges after the first 0.5 ns. At N = 16 the 2.5 ns left hold two grid periods, at N = 8 only one, so a probe whose first rising edge came just after 0.5 ns found a single edge. The other windows of the restarted runs were fixed in the same way: the restart 3 ns before an fb edge, the frequency probe of 18 ns after a 3 ns wait, the settled window of 8 ns before the first comparison (which needs four ring edges) and the ring fit's 15 ns read at each level. At N = 8 the settled window held three grid periods and the fb-period comparison of the filtered rails less than one.

## Fix

Every window of the restarted runs is a count of grid periods at N times the reference, which is the grid's frequency in lock at every corner. The counts give the former lengths at N = 16, except for the settled window.

| Window | Length | At N = 16 | At N = 8 |
|---|---|---|---|
| restart before the fb edge | 0.5 ns and 2 grid periods | 3.0 ns | 5.5 ns |
| restart probe | 0.5 ns and 2 grid periods, one period longer at a time, at most twice, until it holds a whole period after 0.5 ns | 3.0 ns | 5.5 ns |
| frequency probe, wait | the restart lead | 3.0 ns | 5.5 ns |
| frequency probe, read | 12 grid periods | 15 ns | 30 ns |
| settled window | 6 grid periods ending 0.2 ns before the first comparison | 7.5 ns | 15 ns |
| ring fit read | 12 grid periods at each level | 15 ns | 30 ns |
| whole-loop iteration probe | 8 grid periods | 10 ns | |

The lead-in run, the preset release, the DAC's switch-off and the settling deck's step are whole reference periods or parts of one (3, 3, 1 and 1/40), as before. The 0.5 ns kick, the 20 ps kick probe and the divider rail's 6 ns slope span stay in seconds. The first two are the body nodes' charging time, and the span compares equal phases one fb period apart, which needs no whole grid period. Where fewer than two ring edges lie in the part of the settled window an fb period after the restart, the rails are compared over that part's own time. Every fb period holds N grid periods, so the comparison is still at equal grid phase. Below N = 16 the frequency probe outlasts a reference period, so the reference inverter's delay is read from the edge within half a period of its source edge.

At N = 16 the settled window is 0.3 ns shorter than before. Read again on the waveforms of the loop bench's runs at tt, ss and ff on main (`signoff sim signoff/dorac.toml loop --corner X`, extracted ring), the window change leaves every settled figure at tt and ff as it was. At ss `step_vreg_drift_mv` moves from 0.0106 to 0.0044 mV, `ripple_vreg_drift_mv` from 0.0093 to 0.0104 mV and the pump's supply current by 0.003 uA. No row reads these figures.

## Runs

`signoff sim signoff/sweeps/modes.toml modes_loop --corner ss --at n=N -j 1 --out build/runs/modes_ss_nN` on b6fc0c4, transistors with the extracted ring. Each run passed the restart probe with its first length.

| Figure | N = 8 | N = 12 |
|---|---|---|
| `dj_pp_ps` | 11.98 (not met) | 9.31 |
| `ripple_free_dj_ps` | 6.60 | 6.03 |
| `control_judged_walk_ps` | -35.0 | -35.8 |
| `power_mw` | 1.82 | 1.96 |
| CPU of the N (s) | 649 | 688 |
| CPU of the run (s) | 983 | 1021 |

At N = 8 the two frequency probes took 54 and 46 s, against 34 and 32 s at N = 16 at ss, because they now hold 12 grid periods where 18 ns held 7.2. The ring fit took 24 s. At both N the control walks about 35 ps through the judged window, so `dj_pp_ps` holds the loop's own motion as well as the ripple's.

The loop bench at ss_cold (`signoff sim signoff/sweeps/crossings.toml loop --corner ss_cold --samples 0 -j 1 --out build/runs/loop_ss_cold` on 3a83540, the same loop code) ran to its end in 1406 s of CPU: `lock_error_ps` 12.72, `model_error_pct` 9.46, `dj_pp_ps` 6.07, `power_mw` 2.11, `count_error` 0 and `correction_sign` 1 met, and `ripple_free_dj_ps` 1.157 ps against 1 ps (control walk -3.07 ps).

## Time step at N = 11

With the probe fixed, N = 11 at ss stopped in the ripple run (b6fc0c4, 1009 s of CPU). The repeat that stretches every 50 ps source edge to six whole steps of 9.09 ps stopped at 44.86 ns, at a ripple corner, with its time step too small on node `ref`. The ripple's half period is 687.5 steps at N = 11, and the deck prints the step to five digits. A repeat that also put the reference, arm and ripple corners on whole steps, printed to ten digits, stopped again at 14.16 ns, during the arm edge, on a node inside the PFD (57376f2, 629 s of CPU). That repeat was taken out again. The control run ends in both cases. The cause is not found, so N = 11 has no figures at ss.

## Still open

The ring fit still waits 34 ns at each level for vreg, with no check. On the loop bench's ss run on main vreg moves 0.55 and 3.1 mV across the read windows of the two highest levels. A repeat until vreg holds still would change the ss fit at N = 16, so it was left for a run at every corner.
