# Pump bench over its CPU budget

## Seen

The nominal pump run took 307 s of CPU at tt and 291 s at ss, against 90 s for each of the ten mismatch samples that the `spur` row runs.

## Cause

A lock run of four reference cycles costs 18 to 25 s, and the nominal run makes fourteen of them: seven for the charge characteristic, which also serve the ripple at 1.05 V, and two or three more at each end of the window. The disabled dac on `dacout` adds about 15 % to each, and the two ring runs take about 70 s.

## Fix

A mismatch sample serves the spur row alone, so it skips the charge characteristic, the leakage, the droop and the mismatch runs, which the nominal run reports. A sample still makes six to eight lock runs and the two ring runs, about 200 s by the figures above. No sample has been run since the change.

## Status

Open. The next step is to read the ripple at the ends of the window from one lock run each, placed at the balance that the nominal characteristic predicts, and to read the ring gain from the survey alone.
