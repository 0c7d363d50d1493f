# Whole loop at ff: no operating point

## Seen

At ff (1.89 V, -40 C) the operating point of the whole-loop deck was not found by Newton iteration, gmin stepping or source stepping, and the transient operating point that ngspice then starts (10 us of pseudo-transient by default) had not finished after 20 minutes of CPU. The same deck converges at tt and ss through source stepping. A start from initial conditions (`uic` with the filter, vreg, both vclk nodes and the midrail set) avoided the operating point, but it took 418 s for the first 120 ns at eight Newton iterations a step.

## Cause

The kit's standard cells at -40 C. A deck of the R-2R DAC alone with its six code bits and `en` driven through kit `buf_2` cells needs source stepping at ff (plain Newton iteration and both gmin methods fail), while the same DAC with the bits driven straight from sources, or with `.nodeset` on the buffer outputs, converges at once; at 27 C with the ff models it converges at once too. The whole deck holds some sixty kit cells (the code buffers, the PFD and divider flip-flops, the DAC gates, the sector's local buffers), and at -40 C with the ff models source stepping fails on it as well. The same deck at 27 C with the ff models converges by source stepping in 57 s.

## Fix

1. The loop bench first solves the deck at 27 C with the corner's models and supply (`option temp=27`) and gives every node voltage of that solution to the corner's run as `.nodeset`. At ss (125 C) the transient's operating point then converges by plain Newton iteration in about 10 s. At ff it still does not: plain Newton, gmin and source stepping fail again, and ngspice falls back on its transient operating point, which the bench bounds at 1 us of simulated time (`optran 0 1 1 100n 1u 0`) in place of the default 10 us. That took about 4 minutes.
2. After it, the ff transient is the obstacle. The first 10 ns of the release deck took 34.6 Newton iterations for each accepted time point at ff, with 274 of 826 time points rejected, against 5.7 at tt and 2.9 at ss in the same probe run by hand on the deck without the 27 C seed (4.6 and 3.0 in the sign-off run); 40 ns took 837 s of CPU, which puts the 2.1 us loop run near 12 hours. The bench now runs those first 10 ns as a probe and stops with an error above 15 iterations a point, so the ff run ends in bounded time and the row `lock` stays pending for ff.

The cause of the slow ff transient is not found yet; the same kit cells are the first suspects.
