# What slows the relock at ss

## Seen

The model bench at ss on 0d6f843 (`signoff sim signoff/dorac.toml model --corner ss`, model with parameters from the block decks and the extracted ring) reads relock 1.50, 1.94, 2.26, 2.34, 1.78, 2.04, 1.86, 2.16 and 2.04 us at N = 8 to 16, the same as the clean-clone run on 1899bb2. Every worst case starts from the +2 ns preset error.

## Split

The relock of every N was computed again by the model alone on that run's parameters and per-code charge tables, with one part changed at a time (worst over the four start errors, as the bench takes it).

| Change | Relock at N = 8 to 16 (us) | Worst (us) |
|---|---|---|
| none | 1.50 1.94 2.26 2.34 1.78 2.04 1.86 2.16 2.04 | 2.34 |
| no standing charge (the table's points within 50 ps shifted so that zero offset gives ideal pulses) | 1.14 1.26 1.76 1.84 1.16 1.46 1.30 1.74 1.70 | 1.84 |
| ideal long pulses (the points at -2 and +2 ns) | 0.98 1.78 2.16 2.24 1.54 1.90 1.70 2.06 1.94 | 2.24 |
| both | 1.12 1.16 1.70 1.78 1.12 1.36 1.18 1.68 1.64 | 1.78 |
| no dac bleed into C1 | 1.40 1.18 1.52 1.66 1.40 1.18 1.24 1.70 1.62 | 1.70 |
| no bleed and no standing charge | 1.60 1.40 1.18 1.32 1.60 1.38 1.46 1.38 1.36 | 1.60 |
| no leakage on vctrl | 1.58 1.98 2.30 2.36 1.84 2.08 1.90 2.18 2.06 | 2.36 |
| pump code one higher | 0.94 1.62 2.04 2.12 1.28 1.78 1.62 2.02 1.94 | 2.12 |

The crossover at ss is 1.74 to 2.06 MHz with 59.7 to 61.9 degrees over N (codes 3 to 7), on the calibration's target, so the pump code's bandwidth is not what slows the relock. The tail is set by two charges that push vctrl the same way after the release. The dac's bleed into C1 (665 nA at 113 ns, 158 nA at 453 ns, 74 nA at 905 ns after the switch-off) holds a phase error of about I T / Icp, 107 ps at 450 ns with code 3 (29.4 uA at ss). The corrected tables' standing charge (+1.6 to +2.0 fC at zero offset, static offset near -40 ps) adds to it, so the error leaves the 100 ps band only once the bleed has decayed. The long-pulse ratios and the leakage move the relock by less than 0.1 us.

## Fix

A pump with more current holds the same bleed to a smaller error, so a fast-lock mode that raises Icp for the first part of the relock shortens the tail (note "Fast lock for the relock"). The bleed itself and the standing charge stay as the pending rows `dac_bleed` and `dorac:spec:static_offset` list them.
