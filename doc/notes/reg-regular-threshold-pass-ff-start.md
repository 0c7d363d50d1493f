# Regular-threshold pass device: crossing margin met, loop start lost at ff

## Seen

At ff, 125 C and 1.71 V (ff_hot_low) and at ss with low R and C the phase margin falls to 50.7 and 51.7 degrees, because the regulator's loop-gain crossover falls to 8.1 and 9.6 MHz (`crossing-phase-margin.md`). The lvt pass device leaves pgate only 0.34 to 0.43 V below the rail there, so the output cascode has about 42 mV across it and the fold source sits in triode.

## Attempt

The pass device and its diode were made regular-threshold PMOS at L 0.25 um (pass W 116 um in 29 fingers, diode W 1.93 um, still 60 to 1), with the diode's standing current doubled (MNS mult 2). pgate then sits a regular threshold below the rail. The model bench (`signoff sim signoff/sweeps/crossings.toml model --corner X --samples 0 -j 1`, model with parameters from the extracted ring and the schematics) read these figures.

| Corner | Regulator crossover (MHz) | Phase margin over N (deg) |
|---|---|---|
| ff_hot_low | 25.5 (8.1 before) | 59.99 to 60.65 |
| ss_low_rc | 24.7 (9.6 before) | 59.22 to 60.02 |
| tt | 23.6 | 60.63 to 61.87 |
| ss | 20.0 | 59.63 to 61.93 |
| ff | 27.6 | 59.87 to 60.23 |

The ring bench read a follower gain of 1.17 and a step bandwidth of 41.8, 36.6 and 46.7 MHz at tt, ss and ff (36.6 MHz at ss against the plan's 30), and the normalised gain at tt rose from 1.45 to 1.46 per volt. The loop bench at tt and ss met every row it met before (`signoff sim signoff/dorac.toml loop --corner X`: `dj_pp_ps` 4.77 and 5.76 ps, `model_error_pct` 12.3 and 10.7 %).

## Failure

At ff the loop bench's lock start did not converge. Newton iteration, gmin stepping and source stepping all failed from the 27 C seeds, and the transient operating point ran for 23 CPU-minutes without an end before the run was stopped. With the lvt pass device the same solution took 37 s by source stepping. The change was therefore not kept, and the crossing rows stay pending.

## Next

The lock start at ff needs a seed for the new regulator's internal nodes (pgate, the fold and cascode nodes) at its own threshold, for example from the regulator deck's operating point at the corner, before the regular-threshold device can be used.

The seed that the start needed turned out to be the pump's rather than the regulator's, and the design was kept with a lock start stepped in temperature (note "Regular-threshold pass device with a stepped lock start").
