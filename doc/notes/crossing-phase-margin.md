# Phase margin under 55 degrees at the hot crossings with low R and C

## Seen

The model bench at the crossings (`make crossings`, model with parameters from the block benches and the extracted ring) gives a phase margin under 55 degrees at two of the four crossings, at every N from 8 to 16. The margin follows the regulator's loop-gain crossover, which the bench measures with the ring at its N = 16 operating point.

| Crossing | Regulator crossover (MHz) | Follower gain | Latency (ns) | Phase margin over N (deg) |
|---|---|---|---|---|
| ss_cold | 18.72 | 1.178 | 2.80 | 58.94 to 61.40 |
| ff_hot_low | 8.12 | 1.033 | 2.08 | 50.71 to 52.10 |
| ss_low_rc | 9.56 | 1.082 | 2.61 | 51.69 to 53.66 |
| ff_high_rc | 21.87 | 1.140 | 1.92 | 60.91 to 62.72 |

The bandwidth rows hold at every crossing (1.73 to 2.09 MHz).

## Cause

The cause is the regulator's pole. Both failing crossings are hot with low R and C, and there the crossover falls to 8.1 and 9.6 MHz, against 15.9 to 29.3 MHz at the signed corners (`signoff sim signoff/dorac.toml model`), where the margin is 58.4 degrees or more. The ring bench at ff_hot_low reads a follower gain of 0.998 and a step bandwidth of 15.2 MHz, as in `reg-follower-hot-low-supply.md`. That note's likely cause is the fold sources pushed toward triode. A constant-gm bias also gives more current with low R, which would push them further at both crossings. Neither has been measured at these crossings.

## Fix

The pass device and its diode are now regular-threshold PMOS at L 0.25 um (pass W 116 um in 29 fingers, diode W 1.93 um) with a 20 uA standing current in the diode. pgate then sits about 0.95 V below the rail at ff_hot_low, and the output cascode has 0.47 V across it. The regulator's crossover rises to 25.5 MHz at ff_hot_low and 24.7 MHz at ss_low_rc, and the phase margin over N reads 59.99 to 60.65 degrees and 59.23 to 60.03 degrees (`signoff sim signoff/sweeps/crossings.toml model --corner X -j 1`, model with parameters from the schematics and the extracted ring). The constant-gm bias still raises the fold current with low R, which the margin no longer depends on.

Two bench changes came with it. The loop bench's lock start walks from 27 C to the corner in steps of at most 25 C, because with this regulator the start at ff fell to a pseudo-transient that did not end. The model bench's tuning staircase waits 40 ns and six regulator time constants before its first read, because vreg still crept across the first read window at the hot crossings with either regulator. The figures at the signed corners and the costs are in the note "Regular-threshold pass device with a stepped lock start".
