# Ripple run: CPU and a loop still correcting

## Seen

A short trial of the ripple run at tt (restart, reference one fb period later, power window, three ripple periods, 82 ns in all) took 413 s of CPU, about 5 s per simulated nanosecond at 3.4 Newton iterations a point. The step run at 50 steps a cycle costs about 1.9 s per nanosecond.

The ripple run was then shortened by taking the reference on the first fb edge after the restart (3 ns in). The runs before the sector changes of the merged main gave `dj_pp_ps` 29.8 ps at tt (749 s of CPU) and 39.9 ps at ss (711 s). The phase error in those runs grew from -75 ps to -225 ps at tt and reached 163 ps at ss, and at tt a quadratic fit to the grid edges left 15.9 ps peak to peak where the least-squares line left 29.8 ps.

## Cause

At 200 steps a grid cycle the step is held at 6.25 ps everywhere, and every point evaluates the whole deck. The early reference met the restart disturbance, which lifted the grid frequency by about 0.2 % for some 20 ns. The lead-in run had also ended 794 ppm (tt) and 3455 ppm (ss) below 800 MHz. The loop was therefore still pulling in through the ripple window, and that correction was counted as jitter.

## Fix

The reference again rises one fb period after the restart, as in the step run, and vctrl, the C1 node and vreg are moved by the lead-in run's measured frequency error over the fitted gain before the restart. The run is about 158 ns long. `bypass` was not tried here, because it moved the settling run's lock error from 64.6 ps to 259.1 ps.
