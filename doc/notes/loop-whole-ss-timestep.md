# Whole loop at ss stopped by its time step

## Seen

The whole transistor loop at ss (`make loop-whole` on 162856d, 150 reference cycles at 50 steps a grid cycle) stopped at 1.148 us, 54 reference cycles into the run, with "Timestep too small ... trouble with node preset". Nothing switches there: the preset's kit buffer has been idle since the release at 60 ns.

## Cause

Not found. The same deck at the same step stopped again when the run was repeated, so the stop belongs to the deck and its fixed step, not to the machine.

## Fix

A whole-loop run that stops with its time step too small is repeated once at 60 steps a grid cycle, with every source edge stretched to a whole number of steps (`loop.WHOLE_RETRY_STEPS`), and the bench prints that it did so. At ss it costs the first attempt's 20 CPU-minutes on top of the run itself.
