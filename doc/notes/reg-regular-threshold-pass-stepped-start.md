# Regular-threshold pass device with a stepped lock start

## Design

The pass device and its diode are regular-threshold PMOS (`pfet_01v8`) at L 0.25 um, the pass device W 116 um in 29 fingers and the diode MD W 1.93 um, still 60 to 1. MNS is doubled, so the diode carries a 20 uA standing current. These are the sizes of the earlier attempt (note "Regular-threshold pass device: crossing margin met, loop start lost at ff"). pgate now sits one regular threshold below the rail, which leaves the fold sources and the output cascode room to stay in saturation at 1.71 V and 125 C.

The operating point of the model bench's regulator deck at ff_hot_low shows the change (deck `noise_regulator` of `signoff sim signoff/sweeps/crossings.toml model --corner ff_hot_low`, ring in band 0 at vctrl 0.9875 V, schematic regulator and bias cell with the extracted ring, node voltages printed).

| Design | Rail minus pgate (V) | Across the output cascode (V) | Loop-gain crossover (MHz) | DC loop gain (dB) |
|---|---|---|---|---|
| lvt pass device and diode | 0.397 | 0.040 | 9.5 | 16.2 |
| regular-threshold pass device and diode | 0.945 | 0.467 | 25.5 | 26.7 |

The constant-gm bias still gives about 1.5 times its current with low R (15.9 uA at ff_hot_low against 10.7 uA at tt), so the fold current still rises there. With the cascode out of triode the margin no longer depends on it.

## Lock start at ff

With this regulator the loop bench's lock start at ff fell through Newton iteration, gmin stepping and source stepping to the pseudo-transient operating point, which was stopped after 6 CPU-minutes (it ran 23 CPU-minutes in the earlier attempt). The committed design reaches the same pseudo-transient and ends it in 35 s. A by-hand run of the same lock deck converged by gmin stepping in 37 s when vctrl was held 1.5 mV higher, so the start's convergence hangs on small differences in the deck.

Seeds from a converged -40 C solution were put into the failing deck by hand, one group of nodes at a time. The regulator's nodes and vreg (20 seeds) left it failing, and so did the PFD and the dividers. The pump's nodes alone let Newton iteration converge at once (5 s), so the pump's bias loop is where the 27 C seed is too far from the -40 C solution.

The lock start now carries the 27 C solution to the corner's temperature in equal steps of at most 25 C. Each step is seeded through `.nodeset` by the step before, and every kit cell output at its logic level. At ff this is 4.7, -17.7 and -40 C, each solved by Newton iteration alone. At ss it is 51.5, 76, 100.5 and 125 C, and the first step needs dynamic gmin stepping. tt keeps its one solution at 27 C. A step from 27 C straight to -20 C also converged at once, so 25 C steps leave some room. The start keeps the 27 C states of the PFD's latches, which the pseudo-transient had flipped at ff, and the lead-in run then clocks the PFD and dividers from those states.

| Corner | Steps | lock_start_cpu_s before (s) | lock_start_cpu_s after (s) |
|---|---|---|---|
| tt | 1 | 6.2 | 6.4 |
| ss | 4 | 3.9 | 29.8 |
| ff | 3 | 35.4 | 10.9 |

## Tuning staircase at the hot crossings

With either regulator the model bench no longer gave a figure at the two hot crossings. Its tuning staircase stopped at the first read (band 0 at 0.85 V), where vreg moved +0.157 mV (ff_hot_low) and +0.187 mV (ss_low_rc) across the read window with the committed regulator, and +0.151 mV at ss_low_rc with this one, against the staircase's 0.1 mV. The run had waited 20 ns and four regulator time constants. In that run vreg still rose by 0.26 mV between 60 and 100 ns while the regulator's supply current fell from 1.035 to 1.025 mA, and holding vpb, vpc or ibias at their final levels did not remove the creep. The staircase now starts with the wait that the stale-code tables already had (40 ns and six time constants). With this regulator the largest movement over any window is then 0.008 mV at ss_low_rc and under 0.004 mV at tt, ss and ff, stale-code tables included.

The longer wait alone does not mend the crossings. With the committed regulator and the longer wait, ss_low_rc reads a regulator crossover of 11.8 MHz and a phase margin of 54.50 to 55.67 degrees over N (under 55 at N = 11, 13 and 14) before the run stops in a stale-code table (+0.109 mV), and ff_hot_low stops at the gain pairs (+0.116 mV).

## Figures

Unless noted, each figure is from the design of this note with both bench changes. The crossing rows come from `signoff sim signoff/sweeps/crossings.toml model --corner X -j 1`, the signed-corner rows from `signoff sim signoff/dorac.toml BENCH --corner X -j 1`, and "before" is the committed design run the same way on the same machine. The model bench is the loop model with parameters measured on the schematics and the extracted ring. The ring bench is the extracted ring with the schematic regulator and level shifter. The loop bench is transistors with the extracted ring and the other blocks as schematics.

| Bench and corner | Figure | Before | After |
|---|---|---|---|
| model, ff_hot_low | phase margin over N (deg) | no figure (staircase stopped) | 59.99 to 60.65 |
| model, ff_hot_low | regulator crossover (MHz) | no figure | 25.52 |
| model, ss_low_rc | phase margin over N (deg) | no figure (staircase stopped) | 59.23 to 60.03 |
| model, ss_low_rc | regulator crossover (MHz) | no figure | 24.75 |
| model, tt | phase margin (deg), crossover (MHz) | 59.95, 21.23 | 60.62, 23.59 |
| model, ss | phase margin (deg), crossover (MHz) | 58.06, 15.16 | 59.66, 19.97 |
| model, ff | phase margin (deg), crossover (MHz) | 60.08, 29.37 | 59.87, 27.56 |
| model, tt / ss / ff | bandwidth over N (MHz) | 1.775 to 2.058 | 1.740 to 2.055 |
| model, tt / ss / ff | relock (us) | 1.18 / 1.64 / 0.98 | 1.28 / 1.60 / 1.12 |
| model, tt / ss / ff | jitter (ps) | 4.12 / 3.84 / 3.13 | 4.22 / 4.04 / 3.29 |
| model, tt / ss / ff | relock_stale (us) | 2.28 / 3.18 / 1.82 | 2.30 / 3.22 / 1.58 |
| ring, tt / ss / ff | range_high (MHz) | 1096 / 862.9 / 1389 | 1108 / 876.7 / 1395 |
| ring, tt / ss / ff | range_low (MHz) | 202.7 / 160.3 / 278.7 | 203.4 / 157.9 / 279.0 |
| ring, tt / ss / ff | band_overlap (%) | 51.6 / 44.5 / 53.6 | 52.3 / 47.1 / 54.0 |
| ring, tt / ss / ff | kvco_norm (1/V) | 1.448 / 0.902 / 1.339 | 1.460 / 0.937 / 1.345 |
| ring, tt / ss / ff | band_overlap_max (%) | 68.9 / 61.2 / 69.3 | 69.4 / 64.1 / 69.6 |
| ring, tt / ss / ff | follower gain | 1.165 / 1.148 / 1.168 | 1.174 / 1.175 / 1.172 |
| ring, tt / ss / ff | step bandwidth (MHz) | 44.5 / 29.1 / 54.1 | 41.8 / 36.6 / 46.7 |
| loop, tt / ss / ff | lock (ps) | 30.3 / 79.2 / 7.18 | 32.3 / 85.1 / 7.91 |
| loop, tt / ss / ff | model_error_pct | 12.2 / 10.5 / 10.9 | 12.2 / 11.0 / 12.3 |
| loop, tt / ss / ff | dj_pp_ps | 4.76 / 5.90 / 5.70 | 4.77 / 5.76 / 5.80 |
| loop, tt / ss / ff | ripple_free_dj_ps | 0.996 / 2.11 / 1.54 | 0.618 / 2.98 / 1.74 |
| loop, tt | power (mW) | 2.60 | 2.61 |

loop_count and loop_correction stay 0 and 1 at every corner. relock stays within 2 us, but at ff it now reaches 1.12 us at N = 14 from a -2 ns preset error, where the 1 us stretch row had been met with 0.98 us. The regulator's start after a wake also takes longer (`wake_start_ns` 137.0 against 128.7 at ff). ripple_free_jitter is still missed at ss and ff, by more than before. At ss_low_rc relock_stale reads 2.02 us against 2 us.

## Cost

The Newton iterations and accepted time points of every transient in the loop bench differ by at most about 2 % between the two designs at each corner, so the loop bench's work changes only in its start. The loop bench was run before and after side by side on the same machine at each corner.

| Corner | cpu_s before (s) | cpu_s after (s) | Change | lock_start_cpu_s before and after (s) |
|---|---|---|---|---|
| tt | 1205 | 1219 | +1.2 % | 6.6, 6.6 |
| ss | 1211 | 1244 | +2.7 % | 3.7, 28.2 |
| ff | 1284 | 1251 | -2.6 % | 43.8, 12.6 |

The model bench took 384, 380 and 440 s at tt, ss and ff before and 378, 363 and 442 s after, and the ring bench 241, 192 and 308 s before and 248, 199 and 301 s after, run at different times on the same machine.
