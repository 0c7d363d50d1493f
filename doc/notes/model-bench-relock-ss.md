# Relock over 2 us at ss

## Seen

The first model bench started every wake from the worst of six phase errors (-9.5, -5, -2, 2, 5 and 9.5 ns), on the assumption that the dividers are released out of step with the reference. Relock then took 1.89 to 2.06 us at ss, over the 2 us limit for N = 9 (2.04 us), 10 (2.06 us) and 15 (2.01 us). The worst case was always a 9.5 ns start.

| corner | relock, 9.5 ns starts (us) |
|---|---|
| tt | 1.62 to 1.73 |
| ss | 1.89 to 2.06 |
| ff | 1.31 to 1.39 |

## Cause

A 9.5 ns start is not what a wake gives. CLOSE releases the dividers on a reference edge with the PFD held clear (`arm` low), so the first fb edge follows 2M prescaler clocks and the divider delay after that edge and is compared with the next reference edge. The first error is then (2M - N) grid periods plus the divider delay, which is 0.58 ns at tt and 0.78 ns at ss in the dividers bench.

## Fix

The bench starts each wake from the CLOSE error with a divider delay of 0.3 ns and of 1.0 ns, and from a 2 ns error either way to cover a stale preset, and prints the worst. Relock is 1.16 to 1.46 us at tt, 1.16 to 1.64 us at ss and 0.96 to 1.12 us at ff (`signoff sim signoff/dorac.toml model --corner ss,tt,ff`, model with parameters from the schematic benches). The 1 us stretch row is still missed.
