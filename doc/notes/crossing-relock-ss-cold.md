# Relock of 3.38 us at ss and -40 C, N = 12

## Seen

At ss_cold the model bench (`make crossings`, model with parameters from the block benches and the extracted ring) gives a relock of 3.385 us at N = 12, against 2 us. Every other N relocks within 1.12 to 1.84 us there, and the worst start is the -2 ns preset error.

## Cause

Calibration picks pump code 1 (19.3 uA) at N = 12, because 600 MHz falls in band 0 at vctrl 0.90 V, where the gain is 1583 MHz/V, and the code is chosen for a 1.9 MHz crossover. The charge table that the model bench reads from the pump deck at this crossing, at code 4 and vctrl 1.05 V, has -1.90 fC at zero offset and a slope of 37.1 uA. If the steering switches' charge does not change with the code, at 19.3 uA it stands for about 98 ps of static phase error, which is nearly the 100 ps at which relock is read. This estimate has not been checked with a table at code 1.

## Fix

Not mended yet. A floor on the pump code, or a charge table measured at the chosen code, and steering switches balanced cold, are the remedies. The crossing is listed as `crossing_relock` in `signoff/pending`.

## After the model's tables were settled

With every tuning level settled and the gain at lock read from a pair 25 mV either side of each N's lock, the model bench at ss_cold (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold`, model with parameters from the extracted ring and the schematics) picks other codes. Relock is 1.12 to 2.13 us and misses 2 us at N = 10 alone, which runs at pump code 2 on the pump table taken at the N = 16 code 3 (-1.76 fC at zero offset, 31 uA slope). The row `crossing_relock` stays listed with that figure.

## With a table for each pump code

With a charge table for every pump code that calibration picks (note "Relock on the N = 16 pump table"), the regular-threshold regulator and the 11-cycle ring start, relock at ss_cold is 1.18 to 1.69 us over N, the worst at N = 10 at pump code 2, whose own table gives a static offset of 36.4 ps (`make crossings` on 1221922, model with parameters from the extracted ring and the schematics). The row is met at every crossing, and `crossing_relock` is no longer listed.
