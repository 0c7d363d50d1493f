# Ripple run: CPU at 200 steps a grid cycle

## Seen

A short trial of the ripple run at tt (restart, reference one fb period later, power window, three ripple periods, 82 ns in all) took 413 s of CPU, about 5 s per simulated nanosecond at 3.4 Newton iterations a point. The step run at 50 steps a cycle costs about 1.9 s per nanosecond.

## Cause

At 200 steps a grid cycle the step is held at 6.25 ps everywhere, and every point evaluates the whole deck, of which the idle DAC, the dividers and the logic buffers change little. The wait for the restart disturbance and the power window came before the ripple, at the same small step.

## Fix

The ripple run now takes the reference on the first fb edge after the restart and reads power over the following reference cycle, so the first ripple period (skipped by the measurement) covers the end of the restart disturbance. The run is about 138 ns long. `bypass` was not tried here, because it moved the settling run's lock error from 64.6 ps to 259.1 ps.
