# Restart at the charge table's zero-charge offset

## Seen

The step, ripple and control runs used to place the reference for zero phase error, so the loop walked towards its own lock phase through the judged window (`loop-ripple-free-walk.md`). They now restart at the fb offset at which the charge table, measured by the loop bench at the chosen pump code and locking vctrl with the leakage on vctrl, puts no net charge into vctrl (`restart_offset_ps`). A long control run from that offset (`make loop-long` on 4e0d1be, 50 reference cycles at 50 steps a grid cycle, transistors with the extracted ring) shows where the loop settles:

| Figure | tt | ss | ff |
|---|---|---|---|
| pump code | 4 | 7 | 4 |
| `restart_offset_ps` | 17.59 | -0.57 | 24.54 |
| settled mean phase error, last 20 cycles (ps) | -5.02 | -30.06 | 6.52 |
| settled less restart offset (ps) | -22.61 | -29.49 | -18.02 |
| change over the last 20 cycles (ps) | 1.98 | -0.81 | 0.45 |

The loop reaches its lock phase within 5 to 10 reference cycles at every corner and then stays there, so the long run settles. The loop bench from the same restart (`signoff sim signoff/dorac.toml loop --corner X --out build/runs/loop_X -j 1` on aa9cdab, the three corners at once) read:

| Figure | tt | ss | ff |
|---|---|---|---|
| `ripple_free_dj_ps` | 4.32 | 2.94 | 3.34 |
| `dj_pp_ps` | 7.06 | 5.73 | 6.51 |
| `control_judged_period_error_ppm` | -201.6 | -243.9 | -151.6 |
| `control_judged_walk_ps` | -19.9 | -24.1 | -15.0 |
| `control_judged_phase_error_ps` | 2.92 | -14.72 | 12.43 |
| `model_error_pct` | 11.1 | 10.9 | 11.1 |
| `lock_error_ps` | 18.8 | 69.6 | 5.7 |
| `cpu_s` | 1172 | 1472 | 1267 |

Against the restart at zero phase error (0.62, 2.98 and 1.74 ps in the clean-clone run on 1221922), `ripple_free_dj_ps` is worse at tt and ff and unchanged at ss, because the table's offset lies 18 to 30 ps from the loop's lock phase where zero lies 5 to 30 ps from it. The judged window's mean period now shows the walk that `ripple_free_dj_ps` hides: the grid runs 150 to 240 ppm fast through the window, 15 to 24 ps over its 80 grid periods.

## Cause

The charge table comes from the pump bench's lock runs, which drive the PFD's ref and fb inputs from two equal kit inverters on a clean rail. In the core, fb comes from divm's clkbuf_4 on the filtered divider rail with its wire, and the loop settles 18 to 30 ps earlier than the table at every corner, with fb leading. That is the skew between the UP and DN pulses that the core's input cells give (`loop-ripple-free-walk.md`, design review finding R33). The settling deck, which now has those cells and rails, settles near the long run's phase at ff (+4.7 ps over its last ten cycles against +6.5 ps) and nearer than the table at tt (-12.5 ps against -5.0 ps), while at ss it is still on its tail at -46.6 ps (16729d1).

## Fix

The mechanism stands, and the offset it takes is only as good as the charge table. The pump bench must drive the PFD through the core's own input cells and wires, so that its table, and the restart offset that the loop bench reads from it, is the loop's. `make loop-long` then shows whether the offset lies within 5 ps of the settled phase at each corner, and `ripple_free_jitter` is read again. The row stays pending until then.

## Settling deck on the divider rail

With divm's clkbuf_4 driving fb from the filtered divider rail, the settling run at ss took 14.6 Newton iterations a time point where tt and ff took 5, and 471 s of CPU against 147 s. Short release runs at ss (100 ns, from the bench's own deck) split the cause: the clock buffer on the unfiltered rail, the buffer at 1.683 V straight from a source, the filter held at 1.710 V, and a buf_2 in place of the clock buffer each converged in 3.5 iterations, and only the clock buffer on the filtered rail at its own level stalled. With the default sparse solver in place of KLU the same deck took 3.5 iterations and 2.0 s against 10.8 s, with the fb edge within 0.9 ps, and at tt and ff the sparse solver gave the same edges within 0.1 ps for 1.1 to 1.5 times KLU's time. The settling deck now uses the sparse solver. In the bench on 16729d1 the settling run took 290, 266 and 267 s at tt, ss and ff, on a machine that ran the unchanged ripple and control decks 1.3 to 1.5 times slower than half an hour earlier, and gave `lock_error_ps` of 19.7, 69.8 and 5.1 ps against 18.8, 69.6 and 5.7 ps with KLU.

## With the core's input cells in the pump bench

With the pump bench driving the PFD through the core's fb stage and rails, `make loop-long` on 082e3f2 (doc/loop_long.md, transistors with the extracted ring) settled 2.46 ps after the table's offset at tt and 0.79 ps before it at ff, within the 5 ps asked, and 6.42 ps after it at ss (restart -34.80 ps, settled -28.38 ps, 0.24 ps change over the last 20 cycles), where it misses.

At ss the zero-charge point lies between the table's points at -50 and -10 ps, so the linear interpolation was tested first. The bench's lock deck at code 7 and 1.1818 V, run again with fb moved to -34.8, -28.4 and -20.0 ps (plain ngspice on the loop-long run's own deck), gave +0.02, +0.245 and +0.68 fC a cycle against -0.78 fC at -50 ps and +1.27 fC at -10 ps: the characteristic is straight to within 0.05 fC, so the table's zero is the bench's own and interpolation is not the cause. The loop's vctrl in the long run (0.9946, 1.1814 and 1.0632 V) matches the table's vctrl (0.995, 1.1818 and 1.0635 V). The loop therefore meets about 0.25 fC a cycle more UP charge at ss than the bench at the same offset; what the bench still lacks there (the dividers' switching current on the divider rail, which the bench gives as its mean, or the ring's coupling into vctrl through the regulator's input) is not yet split. The row stays pending at ss (`long_restart_at_lock`).
