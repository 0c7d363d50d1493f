# Whole loop at ff: no operating point

## Seen

At ff (1.89 V, -40 C) the operating point of the whole-loop deck was not found by Newton iteration, gmin stepping or source stepping, and the transient operating point that ngspice then starts (10 us of pseudo-transient by default) had not finished after 20 minutes of CPU. The same deck converges at tt and ss through source stepping. A start from initial conditions (`uic` with the filter, vreg, both vclk nodes and the midrail set) avoided the operating point, but it took 418 s for the first 120 ns at eight Newton iterations a step.

## Cause

Not found. A trial with the level shifter held disabled had also failed dynamic gmin stepping when it was stopped.

## Fix

The whole-loop deck bounds the transient operating point at 1 us of simulated time (`optran 1 1 1 100n 1u 0`, which ngspice runs in 20 ns steps), and at ff it then converges. The deck also carries rshunt (1 Tohm to ground on every node), which was added for the idle DAC at tt at the same time, so the two changes were not separated.
