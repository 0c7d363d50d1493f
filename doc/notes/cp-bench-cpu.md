# Pump bench over its CPU budget

## Seen

The nominal pump run took 307 s of CPU at tt and 291 s at ss, against 90 s for each of the ten mismatch samples that the `spur` row runs.

## Cause

A lock run of four reference cycles costs 18 to 25 s, and the nominal run makes fourteen of them: seven for the charge characteristic, which also serve the ripple at 1.05 V, and two or three more at each end of the window. The disabled dac on `dacout` adds about 15 % to each, and the two ring runs take about 70 s.

## Fix

A mismatch sample serves the spur row alone, so it skips the charge characteristic, the leakage, the droop and the mismatch runs, which the nominal run reports. A sample still makes six to eight lock runs and the two ring runs, about 200 s by the figures above. No sample has been run since the change.

## Status

Open. The next step is to read the ripple at the ends of the window from one lock run each, placed at the balance that the nominal characteristic predicts, and to read the ring gain from the survey alone.

## Mismatch samples that stopped on the ring survey

In the clean-clone CI run on the re-planned ring, mismatch samples 7 and 9 of the pump bench stopped with "n 12: band 3 was not simulated around 1.152 V". The survey reads every band at two levels and the staircase then adds levels around the straight-line guess of each operating point, but the re-planned ring's curve bends, so the point read from the staircase lay beyond its last level. The staircase now adds one more round of levels around each point still outside the simulated ones, up to three rounds, before the bench fails. Both samples then ran to the end with their own headers (seeds 7 and 9).
