# Loop bench

The loop bench judges the closed loop at N = 16 in resonant mode (800 MHz) at each corner. The whole transistor loop takes about an hour of CPU a corner, so the bench splits it into three runs, as the specification allows where the whole loop takes over 30 minutes. Every run uses the presets that the loop model's calibration chooses on the blocks measured at that corner, and every block fit is measured again at that corner. Nothing is shared between corners or benches.

`signoff sim signoff/dorac.toml loop --corner tt` runs the bench at one corner. `make loop-whole` runs the whole transistor loop from presets at tt, ss and ff instead, outside CI.

## Block fits

The bench first measures the blocks as the model bench does (filter, pump currents, DAC levels, regulator and PFD reset) and lets the model choose the band, DAC code and pump code. Only the bands that the model's band search reads are tuned. Each is read at the two tuning levels around the middle DAC level, which is all the search reads, and the band it ends on is then read at every level, with the waits and the 0.1 mV settling check of the model bench (`doc/model.md`). The gain at lock comes from a pair of points 25 mV either side of the locking vctrl at N = 16, and the pump's charge against phase offset is measured at the pump code that calibration chose and at the locking vctrl. The bench fails if the model's own calibration then chooses another band. The model bench's wake deck is left out, because the locked runs take their latency from the lead-in run. A rising vctrl staircase of five levels, 60 mV apart around the model's locking vctrl, is then run on the ring bench's chain in the chosen band. It gives the grid frequency, vreg and the ring's mean current from vreg at each level. The frequency is fitted by a quadratic in vreg, and the bench fails when the fit departs from a measured point by more than 1 %. The locking vctrl and vreg come from the same staircase.

The latency from a ring edge to fb is measured on transistors in the lead-in run of the locked start (below), stage by stage. The last fb edge of the lead-in run is traced back through the tap, the grid and the level shifter's output to the ring, each edge taken as launched by the latest edge of the stage before it. At ss the chain from the ring to the tap is longer than one grid period, so a single step from the tap edge back to the ring would miss a whole period there. The sector buffer inverts, so a rising fb edge starts from a falling ring edge.

| Stage | Edge | Threshold |
|---|---|---|
| ring (`xcore.ring_out`) | falling | half of vreg |
| level shifter (`clk`) | falling | half of the core's vclk |
| grid | rising | half of the rail |
| tap (`fbtap`) | rising | half of the supply |
| fb | rising | half of the supply |

## Settling run

The PFD, pump, filter, DAC, bias and regulator are transistors (`spice/pll_settling.spice`). The pump runs from `vcp` behind `vcpf` and the PFD from `vdiv` behind `vdivf`, as in the core, so that the PFD and pump meet the same offset as in the transistor loop. The ring, level shifter, sector and dividers are replaced by one behavioural block, `osc_divider`, that the bench writes at each corner:

| Part | Content |
|---|---|
| oscillator | XSPICE `d_osc` driven by vreg, the fitted grid frequency divided by N in 13 points over the measured vreg span |
| latency | the oscillator's output delay, the measured latency less the fb buffer's delay |
| start | a gate opened by the first oscillator fall after `div_rstb` rises, so that the first fb edge follows a whole cycle |
| fb output | a bridge with 50 ps edges into a kit `clkbuf_4` on `vdiv`, divm's output buffer, with fb's 20 fF wire |
| ring load | a current drawn from vreg, piecewise linear through the measured points |
| divider rail load | a DC current drawn from `vdiv`, the settled load of the dividers and the fb tap in the lead-in run (`settling_divider_load_ua`) |

The reference reaches the PFD through the same kit inverter as in the transistor runs. The divider rail's load is the drop from the rail to the settled level of `vdiv` (Settled start) over `vdivf`'s resistance at the corner.

No node runs at the grid frequency, so the largest time step is 500 ps. The filter is preset until 60 ns and the DAC is switched off 20 ns later. A release run without a reference finds the first fb edge, and the reference then leads it by 2 ns. The run lasts 150 reference cycles, and `lock_error_ps` is the largest PFD phase error over the last 40. The longest tail comes from a preset that lies half a DAC step from the lock point, which decays with the filter zero's time constant of about 23 reference cycles. The run starts from its operating point at the corner, bounded at 1 us of pseudo-transient, and from the 27 C solution with `uic` where that fails.

## Ten cycles from lock

The whole transistor deck (`dorac`) is solved at the corner's own temperature, with the corner's models and supply, the preset released, vctrl held at the locked level, the ring stopped and the dividers held. The solution at 27 C is carried to the corner's temperature in equal steps of at most 25 C (three at ff, four at ss), each seeded through `.nodeset` by the one before, and every kit cell output is seeded at its logic level (the supply of its own cell or 0 V, as the 27 C solution has it). Seeded straight from 27 C, the -40 C solution at ff failed Newton iteration and both stepping methods, and the pseudo-transient that followed took 35 s with the lvt pass device and did not end with the regular-threshold one. The pump's bias nodes are the ones whose 27 C seeds are too far off. With the steps every solution converges by Newton iteration or gmin stepping (`lock_start_cpu_s` 6.4, 29.8 and 10.9 s at tt, ss and ff). The bench has no fall-back: a corner whose solution is not found fails the run, because a start left at 27 C holds the pump's bias loop at its 27 C levels past the step (`loop-corner-start.md`). The held dividers draw no current, so the solution draws their mean running current from their own supply pins through DC sources. That current comes from a short run of div23 and divm alone, clocked at N times the reference for two fb periods, and is read over the last one. vreg is then set to the fitted locked level.

A lead-in run starts from that solution with `uic`, starts the ring and releases the dividers with the PFD held clear, and runs three reference periods (60 ns) at 50 steps a grid cycle. coil_on shares the logic-high tie with the other constant bits, since the sector's gate driver keeps the grid's kick off the pin. The grid frequency and the latency are read over its last reference period. The step run restarts from the lead-in run's point 0.5 ns and two grid periods before an fb edge (3 ns at N = 16), with every node voltage and the coil currents of that point. vctrl and the C1 node are first moved by the lead-in run's frequency error over the fitted gain, and vreg and the regulator's feedback divider by the regulator's gain (dvreg/dvctrl of the ring fit, about 1.2) times that. Each filtered rail is then set to its settled level (below), and the restart is corrected for the device body nodes, which a `uic` start cannot set (below). The PFD is armed between fb edges, and the reference rises one fb period after the restart less the restart offset (Restart phase), delayed by 300 ps, for ten reference cycles at 50 steps a grid cycle.

Phase errors are paired by reference-edge index. A reference edge with no fb edge within half a reference period fails the run, so a slipped cycle cannot shift the sequence.

| Figure | Meaning |
|---|---|
| `count_error` | grid edges between the first and last paired fb edges minus N for each fb period, or fb edges minus reference edges, whichever is larger in size |
| `correction_sign` | 1 when the mean phase error of the last three cycles, taken from the restart offset, lies between the first error and zero |
| `model_error_pct` | largest difference over the ten cycles between the model (`model.simulate` with the same step, started locked at N times the reference and at the restart offset) and the transistors, as a share of the step |
| `step_ps` | the step as the PFD sees it, the restart offset less the first phase error |

## Settled start

The restarts must begin with the pump, bias, regulator and filtered rails at their settled levels. Four filtered rails feed the loop's cells, each through an RC filter whose time constant (40 to 125 ns) is longer than the lead-in run:

| Rail | Filter | Load | Level at the restart |
|---|---|---|---|
| `xcore.vcp` | `vcpf` | pump, idle | the start solution's drop below the rail |
| `vdiv` | `vdivf` | PFD, dividers and fb tap, a pattern that repeats every fb period | the part still to settle, from the filter's time constant and the change between equal phases one fb period apart |
| `xcore.vclk` | `vclkf` | level shifter | a line through the resistor's current against the rail's slope (`loop-filtered-rail-start.md`) |
| `xsector.vclk` | `vclkf` | sector buffer's pre-drivers | the same |

The pump idles in the start solution at the chosen code with vctrl held at its locked level, as it does in the lead-in run, so that solution holds the pump rail's settled drop. The divider rail's level is that of a first-order filter, the mean over the last fb period plus the time constant times its slope. The time constant comes from the filter cell alone at the corner, carrying its load's mean current, from its transfer at 2 MHz (40.5 ns for `vdivf` at ff, where the control run's means settled with 40.0 ns). A short probe then restarts from the corrected point. Its first 20 ps give the step that the body nodes, which start at 0 V, put on each node of the regulator and the bias cell as the pfets' junctions charge (up to 2 mV at ff), and every restart starts those nodes that much lower. The probe lasts 0.5 ns and two grid periods, and is lengthened by one grid period at a time, at most twice, until it holds a whole grid period after its first 0.5 ns. The rail's mean over those whole periods is its level in the restarts, and every filtered rail moves with it (0.14 mV lower than in the lead-in run at ff). Notes `loop-pump-supply-settled.md`, `loop-divider-rail-drift.md` and `loop-restart-vreg.md` record how these were found.

The bench prints how well the restart has settled before the step and before the ripple, over the six grid periods that end 0.2 ns before the PFD's first comparison (the first reference or fb edge after arm), and over the lead-in run's last reference period. These figures are judged by no row.

| Figure | Meaning |
|---|---|
| `X_pump_supply_ua` | the pump's own mean supply current in that window, the current through `vcpf`'s resistor (`vdd_cp`) less that into its capacitance |
| `X_pump_filter_ua` | the current into `vcpf`'s capacitance, its capacitance at the corner times vcp's slope |
| `X_pump_bench_supply_ua` | the pump's supply current at the same pump code, the window's mean vctrl and the window's mean rail, idle, from an operating point at the corner on the pump bench's cells and supplies |
| `X_pump_supply_error_pct` | the first over the third, less one, which must lie within 2 % |
| `X_vreg_drift_mv` | the change of vreg over one reference period, from a line through its means over the grid periods, which must stay under 0.1 mV |
| `X_xcore_vclk_drift_mv`, `X_xsector_vclk_drift_mv`, `X_xcore_vcp_drift_mv`, `X_vdiv_drift_mv` | the change of each filtered rail over one fb period, between equal phases, from the window's whole grid periods that lie an fb period and 0.5 ns after the restart (the last 1.3 to 2.1 ns of the window), which must stay under 0.1 mV |
| `control_X_drift_mv` | the change of each filtered rail X over one reference period, from a line through its means over the control run's five whole reference periods from the PFD's first comparison |
| `lead_in_X_correction_mv` | the step from the lead-in run's level of a filtered rail to its settled level, taken by the restarts |
| `restart_largest_kick_mv`, `restart_rail_step_mv` | the largest body-node kick that the restarts take off, and the rail's step from the lead-in run to the restarts |

X is `lead_in`, `step` or `ripple` unless given. A line through grid-period means, as used for vreg, reads the divider rail's load pattern as a drift (-1.7 mV a reference period at tt), so the rails are read between equal phases.

The bench's own runs (`signoff sim signoff/dorac.toml loop --corner X --out build/settled_X -j 2`, transistors with the extracted ring) read these figures:

| Figure | tt | ss | ff |
|---|---|---|---|
| `step_pump_supply_error_pct` | -0.35 | -0.25 | -0.06 |
| `ripple_pump_supply_error_pct` | -0.35 | -0.27 | -0.37 |
| `lead_in_pump_supply_error_pct` | 0.05 | 0.08 | -0.04 |
| `step_pump_filter_ua` | 0.27 | 0.53 | 0.46 |
| `step_vreg_drift_mv` | 0.011 | 0.085 | -0.028 |
| `ripple_vreg_drift_mv` | 0.023 | 0.006 | 0.018 |
| `step_xcore_vcp_drift_mv` | 0.002 | 0.004 | 0.010 |
| `step_vdiv_drift_mv` | 0.013 | 0.046 | -0.018 |
| `ripple_vdiv_drift_mv` | -0.041 | -0.003 | -0.059 |
| `step_xsector_vclk_drift_mv` | 0.022 | -0.026 | 0.008 |
| `ripple_xsector_vclk_drift_mv` | 0.052 | -0.011 | 0.030 |
| `control_vdiv_drift_mv` | -0.42 | -0.49 | -0.36 |
| `lead_in_vdiv_correction_mv` | -8.62 | -10.81 | -6.64 |
| `vdiv_filter_tau_ns` | 48.0 | 56.7 | 40.5 |
| `restart_largest_kick_mv` | 2.07 | 2.64 | 2.04 |
| `restart_rail_step_mv` | -0.11 | -0.14 | -0.14 |

The core's vclk drifts by less than 0.014 mV a reference period before the step and the ripple at every corner, and every other control figure lies under 0.03 mV. Before the step and the ripple, the pump's own current lies within 0.4 % of the pump bench's, vreg drifts by at most 0.085 mV a reference period, and every filtered rail by at most 0.059 mV.

At ss the ring fit's slope of vreg against vctrl is 1.065, where the regulator's divider holds vreg at 1.2 times its feedback node. The restart's 2.0 mV correction therefore starts vreg about 0.1 mV below the level it settles at, and vreg rises through the step run's window, which `step_vreg_drift_mv` shows (0.085 mV). At tt and ff the slope is 1.167. With the divider's ratio in place of the fit's slope, the first 24 ns of the ss step deck read -0.010 mV (`loop-restart-vreg.md`).

The divider rail carries about 25 uA more once the reference runs and the PFD compares than in the lead-in run, where the reference is held (ff, from the control run's means over whole reference periods). The restart sets the rail for the held reference, which the step run keeps until its step. In the ripple and control runs the reference starts 3 ns after the restart, so the rail then settles about 2.5 mV lower with its own time constant through the judged window, which `control_vdiv_drift_mv` shows.

## Ripple run

The ripple run restarts from the same point as the step run with no step. A probe of 12 grid periods after the restart lead (18 ns at N = 16) at 200 steps a grid cycle, restarted from that point with the PFD held clear, first measures the grid frequency at the ripple run's step, and vctrl and the C1 node are moved by its error over the fitted gain, with vreg and its divider as in the step run (`ripple_probe_error_ppm`). A second probe from the moved point gives the whole deck's own gain (`ripple_probe_gain_ratio`, against the ring chain's) and the remaining error (`ripple_probe_residual_ppm`), and the three nodes are moved once more. The reference's first edge is placed on the second probe's first fb edge, about 3 ns after the restart, less the reference inverter's delay measured in the step run and less the restart offset, so that the PFD first compares at the loop's lock phase. The PFD is armed 10 ns later, as in the step run, so its first comparison is at the next edge, one reference period on. A square ripple of 50 mV peak to peak at 80 MHz with 50 ps edges is then added at the source, about 2 ns after the PFD's first comparison. The first ripple period is skipped and the next eight are judged. The whole run uses 200 steps a grid cycle.

A control run repeats the ripple run from the same restart, with the same reference and arm, and with no ripple. The grid's time error in the control over the same eight judged periods is the loop's own motion, which `dj_pp_ps` holds as well, so `ripple_free_dj_ps` shows how much of `dj_pp_ps` is the ripple's own effect. The phase error at every reference edge of both runs is printed.

| Figure | Meaning |
|---|---|
| `dj_pp_ps` | peak-to-peak time error of the grid's rising crossings of half the instantaneous rail over the eight judged ripple periods, with only the mean period removed (least-squares line) |
| `ripple_free_dj_ps` | the same measure in the control run over the same window, held to 1 ps or less (row `ripple_free_jitter`) |
| `ripple_free_drift_ps` | the same measure in the ripple run over the 20 ns from 1 ns after the first reference edge, before the ripple |
| `ripple_judged_period_error_ppm`, `control_judged_period_error_ppm` | the least-squares mean grid period over the judged window, which `dj_pp_ps` and `ripple_free_dj_ps` remove, against 1/(N f_ref) |
| `ripple_judged_walk_ps`, `control_judged_walk_ps` | that departure times the window's grid periods, the time error that a loop walking through the window hides in the removed period |
| `control_judged_phase_error_ps` | mean PFD phase error at the reference edges inside the judged window of the control |
| `control_judged_from_restart_ps` | the same less the restart offset |
| `ripple_run_error_ps`, `control_run_error_ps` | largest PFD phase error in each run, paired by reference-edge index |
| `rail_ripple_pp_mv` | the ripple at the rail after the source resistance |

## Restart phase

A loop in lock sits at the fb offset at which the PFD and pump put no net charge into vctrl, not at zero phase error. The bench takes that offset from the pump's charge table, which it measures at the pump code that calibration chose and at the locking vctrl (Block fits), with the leakage on vctrl included, as the pump bench's `static_offset` row reads it (`restart_offset_ps`). The step, ripple and control runs place the reference so that the PFD's first comparison sees that offset, and no run walks from zero phase error towards its lock phase through the judged window. The offset costs no simulation, since the table is already measured for the model. The offset is only as good as the table: where the pump bench drives the PFD from other cells than the core does, the loop settles elsewhere, and the long control run below shows by how much.

## Long control run

`make loop-long` runs the bench `loop_long` of `signoff/sweeps/long.toml` (`dorac/loop_long.py`) at tt, ss and ff side by side, one ngspice run each, and writes `doc/loop_long.md`. Each corner measures the blocks, chooses the presets, fits the ring and makes the lead-in run with the loop bench's own functions, then restarts the ripple-free control at the restart offset and runs it for 50 reference cycles (about 1 us). The run uses the lock step count of 50 a grid cycle, because its figure is a mean phase, and the probe that moves vctrl to N times the reference runs at the same count. At that count the 1 us run took 681 to 968 s of CPU, about half of what 200 steps take, and the whole corner 944 to 1255 s. At the lead-in run's own step count that probe finds the frequency within a few tens of ppm, too small a move for a second probe to read the deck's gain from, so the long run keeps the fitted gain. The settled mean phase error over the last 20 cycles, less the restart offset, must lie within 5 ps (row `long_restart_at_lock`). The target is not part of CI.

| Figure | Meaning |
|---|---|
| `restart_offset_ps` | the charge table's zero-charge offset, where the run restarts |
| `first_error_ps` | the phase error at the PFD's first comparison |
| `settled_error_ps` | mean phase error over the last 20 reference cycles |
| `settled_difference_ps` | the settled error less the restart offset |
| `settled_spread_ps`, `settled_change_ps` | peak to peak over the same cycles, and the change across them from a line, which shows whether the loop still walks |
| `vctrl_change_mv` | vctrl 1 ns before the last reference edge less that before the first comparison |

## Power

Power is read in the control run over its eight judged ripple periods, five whole reference periods in lock with the PFD comparing and the pump running, at 200 steps a grid cycle. The 1.8 V rail is fed through 0.1 Ω in the lead-in run and in every restarted run. The lead-in run uses 50 steps a grid cycle, the step run's own step, because the trapezoidal integration slows the simulated ring by about 0.4 % at 25 steps and 0.15 % at 50 against 200.

| Figure | Meaning |
|---|---|
| `power_mw` | every cell except the sector buffer, at the rail |
| `power_with_sector_buffer_mw` | the same with `sbuf` and its `vclkf` |
| `pll_current_ma`, `sector_buffer_current_ma` | the currents of the same cells |

## Results

The table gives the bench's own runs on 16729d1 (`signoff sim signoff/dorac.toml loop --corner X --out build/runs/loop2_X -j 1`, the three corners at once on a machine shared with other runs). Lock error comes from the settling run (oscillator and dividers behavioural), and every other figure from the transistor runs with the extracted ring. The settled-start figures above come from earlier runs of the same restart. The README's table comes from the clean-clone sign-off run instead. The runs on 16729d1 predate the 40 uA bias reference and the raised regulator currents, so their power rows are not the present design's, which the README's table gives.

| Figure | tt | ss | ff |
|---|---|---|---|
| `restart_offset_ps` | 17.59 | -0.57 | 24.54 |
| `lock_error_ps` | 19.7 | 69.8 | 5.1 |
| `settling_divider_load_ua` | 206.3 | 186.0 | 220.7 |
| `model_error_pct` | 11.1 | 10.9 | 11.1 |
| `step_ps` | 358.2 | 363.1 | 368.9 |
| `step_final_error_ps` (model) | 21.5 (48.7) | -26.6 (7.4) | 35.1 (62.2) |
| `count_error` | 0 | 0 | 0 |
| `correction_sign` | 1 | 1 | 1 |
| `dj_pp_ps` | 7.06 | 5.73 | 6.51 |
| `ripple_free_dj_ps` | 4.32 | 2.94 | 3.34 |
| `ripple_free_drift_ps` | 0.03 | 0.03 | 0.07 |
| `ripple_judged_period_error_ppm` | -196.9 | -242.5 | -138.0 |
| `control_judged_period_error_ppm` | -201.6 | -243.9 | -151.6 |
| `control_judged_walk_ps` | -19.9 | -24.1 | -15.0 |
| `control_judged_phase_error_ps` | 2.92 | -14.72 | 12.43 |
| `control_judged_from_restart_ps` | -14.67 | -14.15 | -12.10 |
| `ripple_run_error_ps` | 16.9 | 21.5 | 24.5 |
| `control_run_error_ps` | 16.9 | 23.4 | 24.5 |
| `ripple_probe_error_ppm` | 1440 | 1701 | 1642 |
| `ripple_probe_residual_ppm` | 1 | -30 | -14 |
| `latency_ps` | 1719.4 | 2205.2 | 1351.4 |
| `power_mw` | 2.61 | 2.74 | 3.16 |
| `power_with_sector_buffer_mw` | 22.19 | 22.54 | 23.59 |
| CPU of the settling run (s) | 290 | 266 | 267 |
| CPU of the bench (s) | 1506 | 1475 | 1709 |

The model agrees with the transistors at every corner. The CPU is that of a loaded machine: the ripple and control runs, whose decks did not change, took 840 to 968 s here against 607 to 654 s in a run of the same decks on aa9cdab half an hour earlier (1172, 1472 and 1267 s for the bench).

The restart offset from the present charge table lies 18 to 30 ps from the loop's own lock phase (`doc/loop_long.md`), so the control still walks through the judged window, now from the offset towards the lock phase. The grid runs 150 to 240 ppm fast there, 15 to 24 ps over the window's 80 grid periods, which the least-squares period removes from `ripple_free_dj_ps`. With the restart at zero phase error the clean-clone run on 1221922 read 0.62, 2.98 and 1.74 ps, so the offset makes the figure worse at tt and ff, where the loop's lock phase lies nearer zero than the table's offset does. The cause is the pump bench's PFD drive, which is not the core's (`loop-restart-offset.md`), and the figure is read again once the table is taken with the core's input cells.

The settling run's deck now has the core's filtered rails and fb driver, and its loop settles over its last ten cycles at -12.5 ps at tt, -46.6 ps at ss (still on its tail) and +4.7 ps at ff, against -5.0, -30.1 and +6.5 ps in the long transistor run. The lock error it gives fell from 30.3, 79.2 and 7.2 ps to 19.7, 69.8 and 5.1 ps.

## Filtered pump and divider rails

The pump and the feedback path each run from an RC-filtered rail of their own. Both filters are leaf cells built like `vclkf`, a res_high_po resistor at the characterised width of 5.73 µm into nfet_01v8 gate capacitance (W=10, L=2), and both sit in `pll_core`. `vcpf` feeds the pump alone, so the pump's V/R reference, which divides the pump's own rail, and its current sources follow `vcp` and not the raw supply. `vdivf` feeds the PFD, div23 and divm, and its output `vdiv` is routed to the sector's fb tap in `dorac`. The raw pins are `vdd_cp` and `vdd_div`, which replace `vdd_pfd`, `vdd_div23`, `vdd_divm` and `vdd_tap`.

| Cell | Supply pin | Rail | R | C | Time constant at tt | Drop in the lead-in run at ss |
|---|---|---|---|---|---|---|
| `vcpf` | `vdd_cp` | `vcp` | 67 Ω (3 units, L=2.25 µm) | 1.5 nF (9400 units) | 100 ns | 18.9 mV |
| `vdivf` | `vdd_div` | `vdiv` | 120 Ω (3 units, L=5.07 µm) | 0.4 nF (2500 units) | 48 ns | 13.5 mV |

The drops are the means over the lead-in run's last reference period in the split run below (`make ripple-split`, extracted ring, the other blocks schematic). The filters are needed because the 80 MHz ripple repeats every five reference cycles, so each PFD comparison samples the pump and the dividers at another ripple phase. A pump current that follows its rail, or a divider delay that follows its rail, then turns the ripple into a false phase error at every comparison, and the vctrl step that follows moves vreg and the ring for a whole reference period. At 80 MHz the two filters attenuate the ripple about 50 and 24 times at tt. The bias cell stays on `vdd_bias`. Its `ibias_cp` only biases the pump's amplifier and cascodes and sets no part of the pump current.

The resistors are sized on the loads' headroom. At 100 Ω the pump's up current at vctrl 1.30 V fell by 1.2 % at ss, so the pump filter has 67 Ω and more capacitance (`rail-filter-pump-headroom.md`). The pump and dividers benches place the same filters in front of the cells they drive, with each divider pair and its clock driver on a filter of its own, as the fb tap is placed. The pump bench also drives the PFD as the core does. fb comes from divm's output stage (a `dfrtp_2` and a `clkbuf_4` on the PFD's rail, with the 20 fF of `cw_fb`), the PFD's rail carries the mean current of the dividers and the fb tap at N = 16 from the dividers bench's deck, and the fb offset is read at the PFD's inputs at half the supply, as the loop reads its phase error. With the former inverter-driven fb the bench placed the zero-charge offset 23 ps later at tt and 40 ps later at ss, at the loop's own codes and vctrl. At ss the corrected bench reads -36.0 ps there, where the long control run settled near -25 ps (`pump-bench-core-drivers.md`).

| Bench at ss (schematic) | Figure | Before the filters | With the filters |
|---|---|---|---|
| pump | `spur_dbc` (dBc) | -51.58 | -51.54 |
| pump | `static_offset_ps` | -13.0 | -11.9 |
| pump | `mismatch_pct` over 0.80 to 1.30 V | 0.76 | 1.16 |
| pump | `vcp_drop_mv`, pump steered up at vctrl 1.05 V | none | 12.3 |
| dividers | `divider_speed_margin` (MHz) | 267.4 | 267.4 |
| dividers | `vdiv_drop_n16_mv`, one pair at 1 GHz | none | 19.7 |

The pump figures come from `signoff sim signoff/dorac.toml pump --corner ss --samples 0` and the dividers' from `signoff sim signoff/dorac.toml dividers --corner ss --samples 0`. Every divider count stays exact. The settling run's deck (`spice/pll_settling.spice`) places the same two filters in front of the PFD and pump. The loop bench's figures with the filters in place are those of Results above, and `doc/notes/rail-filter-*.md` records how the filters were sized and started.

## Ripple split by supply group

`make ripple-split` runs the bench `ripple_split` of `signoff/sweeps/split.toml` (`dorac/ripple_split.py`) at ss and writes `doc/ripple_split.md`. It measures the blocks, chooses the presets, fits the ring and makes the lead-in run once, with the loop bench's own functions, and then makes seven ripple runs from that restart, two at a time: one for each supply group of `SUPPLY_GROUPS` rippled alone, one with every supply rippled and a control with none. A group's share is its grid time error minus the control's, edge by edge over the judged window, with the least-squares mean period removed. The grid is read at half of the sector buffer's own supply in each run.

| Group | Share at ss (ps) | Budget (ps) |
|---|---|---|
| regulator and bias | 1.65 | 1.5 |
| pump | 0.21 | 1 |
| PFD, dividers and tap | 0.24 | 1 |
| sector buffer, coil switches and local buffers | 5.86 | 5.5 |
| filter, DAC, level shifter rail and logic | 1.51 | 1 (held in hand) |

The figures come from `make ripple-split` on commit da98dca (extracted ring, the other blocks schematic, 2198 s of CPU). The pump and the feedback path are well within their budgets. Every supply rippled gives 6.20 ps against the control, and `dj_pp_ps` with every supply rippled is 6.31 ps, while the control reads 1.71 ps, as the loop bench's control does at ss. The regulator and bias, the sector and the last group, which holds the code and enable buffers on the rippled rail, are over their shares by 0.15, 0.36 and 0.51 ps, and the row `deterministic_jitter` is met because the shares do not add peak to peak.

## Both modes over N

The bench `modes_loop` of `signoff/sweeps/modes.toml` (`dorac/modes_loop.py`) runs the lock start, the lead-in run and the ripple run above at any N from 8 to 16. Below N = 12 the coil switches are open and the strong leg is on, as the logic sets them in lock. N is given as `--at n=12`, and several N joined by a plus sign (`--at n=8+9`) share the run's block measurements. Each N gets its own calibrated codes, ring fit, 27 C solution, lead and ripple run, and the step and settling runs are left out. With no step run to give the reference inverter's delay, the probe before the ripple run carries one reference edge of its own, with the PFD still held clear, and the delay is read there. Where a 50 ps source edge spans a fractional number of time steps, a run that stops with its time step too small is repeated with edges of whole steps (`loop-modes-edge-time-step.md`). The lead also gives the PLL current (`pll_current_ma`, the same cells as `power_mw`) and the sector buffer's current (`sector_buffer_current_ma`, `sbuf` and its `vclkf`). `make -j 4 modes-loop` makes every run with the pump bench's nominal runs and writes `doc/modes_loop.md`. The modes bench calls the same lock start and ripple run, so it now runs the start at the corner, the second probe and the control as well, while its power figures still come from the lead. The sweep's rows are generated into `signoff/sweeps/modes_loop_rows.toml` by `python -m dorac.modes_report rows signoff/sweeps/modes_loop_rows.toml`.

## Whole transistor loop

`make loop-whole` runs the whole transistor loop from the presets at tt, ss and ff side by side for 150 reference cycles, every block as transistors, on its own configuration (`signoff/sweeps/loop_whole.toml`, bench `loop_whole`), and writes the comparison with the model into the document "Whole transistor loop from presets". The run and its figures are described there. The run is outside CI and costs 45 to 60 CPU-minutes a corner.
