# Whole loop at ff: no operating point

## Seen

At ff (1.89 V, -40 C) the operating point of the whole-loop deck was not found by Newton iteration, gmin stepping or source stepping, and the transient operating point (10 us of pseudo-transient by default) had not finished after 20 minutes of CPU. The same deck converges at tt and ss through source stepping. A start from initial conditions (`uic` with the filter, vreg, both vclk nodes and the midrail set) avoided the operating point, but it took 418 s for the first 120 ns at eight Newton iterations a step, and the grid had not reached its preset frequency by the first fb edge.

## Cause

Not found yet. A trial with the level shifter held disabled had also failed dynamic gmin stepping when it was stopped, and rshunt made no difference.

## Fix

None yet. The deck bounds the transient operating point at 1 us of simulated time, so a run at ff that cannot start fails in bounded time, and the row `lock` stays on the pending list for ff.
