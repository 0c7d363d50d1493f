# Timestep too small in the PFD bench

## Seen

The `pfd_sweep` deck stopped with "Timestep too small" at 150 ns, 199.9 ns, 210 ns or 960 ns depending on the step settings, always at a breakpoint of the ref or fb source and always naming the branch of the `arm` source. A series resistor on that source, a pulse source instead of the PWL and `xmu=0.4` did not help.

## Cause

Newton iterations did not converge on voltage-source branch currents of a few tenths of a nanoampere (kit cell gate currents) against the default `abstol` of 1 pA.

## Fix

The dividers bench sets `abstol=1e-10` and uses a time step equal to the 20 ps maximum step. The supply currents it reports are tens of microamperes, so the looser current tolerance does not affect them. The same stall came back in the N = 15 divider deck at 1 GHz, on the source of the static `odd` input, so static logic inputs are now kit buffers tied directly to a rail, with no source.
