# Restarted runs start off frequency: the ring's rate depends on the time step

## Seen

The step and ripple runs restart from the lead-in run's last point with vctrl moved by the lead-in run's frequency error, yet their first fb period came out 50 ps (step run, ss) and 84 ps (ripple run, ss) short of 20 ns, and the ripple run's phase error then grew by 80 to 92 ps a reference cycle before the loop caught it. This had been taken for a disturbance of the `uic` start.

The same lead-in run at tt (band 1, DAC code 27, pump code 4, coil_on on its own buf_8, from the 27 C solution, 30 ns, run outside sign-off) gave these grid frequencies over 25 to 30 ns:

| Largest step | Grid frequency (MHz) | CPU (s) | Newton iterations a point |
|---|---|---|---|
| 25 steps a grid cycle (50 ps) | 797.18 | 52 | 6.2 |
| 50 steps a grid cycle (25 ps) | 799.22 | 56 | 4.8 |
| 200 steps a grid cycle (6.25 ps) | 800.43 | 151 | 3.4 |

## Cause

The trapezoidal integration's phase error slows the simulated ring by 0.4 % at 25 steps a cycle and by 0.15 % at 50 against 200. The lead-in run ran at 25 steps, the step run at 50 and the ripple run at 200, so each restarted run began at a frequency other than the one the lead-in run had corrected to, and the loop pulled that in during the ten cycles and the ripple window.

## Fix

The lead-in run now runs at 50 steps a cycle like the step run, which costs hardly more because Newton needs fewer iterations a point. Before the ripple run an 18 ns probe at 200 steps a cycle, restarted from the same point with the PFD held clear, measures the grid frequency, and vctrl, the C1 node and vreg are moved by its error over the fitted gain. The ripple run's reference is placed on the probe's first fb edge, less the reference inverter's delay measured in the step run.
