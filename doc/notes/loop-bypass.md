# Loop bench: bypass

## Seen

`.option bypass=1` was compared with the default in two runs of the loop bench's decks.

| Run | Figure | Default | `bypass=1` |
|---|---|---|---|
| settling run at tt, largest step 500 ps | `lock_error_ps` | 64.6 | 259.1 |
| settling run at tt | CPU (s) | 366 | 281 |
| lead-in run at tt, 150 ns from the 27 C solution | grid frequency at its end (MHz) | 797.88 | 799.37 |
| lead-in run at tt | latency, ring edge to fb (ps) | 1025.4 | 986.7 |
| lead-in run at tt | CPU (s) | 264 | 226 |

The settling runs used the codes band 3, DAC code 31 and pump code 2. The leads ran on the tree before the sector and ring changes of the merged main, from the same 27 C solution.

## Cause

Bypass skips the evaluation of a device whose terminal voltages have barely moved. Which devices move the figures in these decks was not analysed.

## Fix

Neither run gives the same figures with and without bypass, so no loop run uses it. The lead-in run's figures in the sign-off runs at tt and ss came from a lead-in run with bypass.
