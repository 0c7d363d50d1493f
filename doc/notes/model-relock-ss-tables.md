# Relock at ss on the corrected charge tables

## Seen

The clean-clone runs of `.ci/run` on 9029dc5 and 1899bb2 (model bench, model with parameters from the block benches and the extracted ring) read `relock` at ss of 1.50 us at N = 8, 1.94 at 9, 2.26 at 10, 2.34 at 11, 1.78 at 12, 2.04 at 13, 1.86 at 14, 2.16 at 15 and 2.04 us at 16, each from a 2 ns start error, against the 2 us row. The model bench on e7d72f0 gave 1.14 to 1.90 us at ss. At tt (1.06 to 1.50 us) and ff (1.02 to 1.12 us) the row is met.

## Cause

Between those runs the pump bench's lock decks were given starting guesses from their own operating point, after some of them had started on a false solution (note "Pump lock runs started on a false operating point"), and the charge tables at ss now read +1.5 to +2.0 fC at zero offset at pump codes 3 to 7 (static offsets -34 to -41 ps). Which change of the tables (the standing charge, the long-pulse ratios of 0.80 to 0.89, or the slope) slows the relock at ss has not been split: no model run with one table entry changed at a time was made.

## Fix

None yet. The row is listed in `signoff/pending` (`dorac:spec:relock`). A pump balanced at zero offset (`static_offset`) or a fast-lock mode for the first part of a relock, which the relock budget asks for, are the candidates.
