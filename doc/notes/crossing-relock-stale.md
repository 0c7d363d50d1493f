# Stale-code relock at the crossings

## Seen

The model bench (`make crossings`, model with parameters from the block benches and the extracted ring) misses `relock_stale` at ss_cold and ff_high_rc and meets it at the two hot crossings. At a crossing the two rail and temperature pairs of the row are the same as at every corner, so only the process and the passives change.

| Crossing | Wake error, cold way (%) | Wake error, hot way (%) | Relock (us) |
|---|---|---|---|
| ss_cold | +19.0 | -13.9 | 2.68 |
| ff_hot_low | +15.5 | -9.6 | 1.84 |
| ss_low_rc | +25.7 | -20.6 | 1.90 |
| ff_high_rc | +7.6 | -4.8 | 2.26 |

## Cause

The stored DAC code, as in `model-stale-dac-code.md`. The relock time does not follow the wake error here: ss_low_rc starts furthest off and still relocks in 1.90 us. Both misses have high R and C, where the zero of the fitted filter (R and C1) sits at 276 to 280 kHz against 428 to 435 kHz with low R and C, so the slower tail is likely the filter's. No run has yet separated the filter's share from the code's.

## Fix

Not mended yet. The logic must correct the code on a wake. The crossings are listed as `crossing_relock_stale` in `signoff/pending`.

## With the regular-threshold regulator

`make crossings` on 1221922 (model with parameters from the extracted ring and the schematics) gives 3.19 us at ss_cold, 2.04 us at ss_low_rc, 2.84 us at ff_high_rc and 1.98 us at ff_hot_low. The cause is unchanged, and the correction measured in the note "Relock over 2 us with a stale DAC code" is not built, because its count would take the ordinary relock at ss past the 1.6 us budget.
