# Whole transistor loop: CPU time

## Seen

The first whole-loop deck at tt (every block as transistors, 16 local buffers on the grid, one kit buffer for each code bit) took 51 s of CPU for 20 ns: 901 time points, 3269 Newton iterations and 12 ms of device evaluation for each. A run of 1.3 us would take about 55 minutes.

## Cause

The deck holds about 1,560 devices. The DAC alone has 385 (a 64-tap string with a NOR decoder), the PFD 288 and divm 252 (kit flip-flops), and the grid's local buffers 160. Every device is evaluated at every iteration, including the DAC, which is idle once the preset is released. The time step is set by the 25 ps limit (fifty steps a cycle at 800 MHz), not by the signals. KLU cut the factor and solve time from 22 s to 6 s of 66 s, and `bypass` saved another 15 %.

## Fix

The deck now drives constant code bits from one kit buffer for each level, the grid carries four local buffers and a larger MIM capacitor in place of twelve, the run starts 60 ns before release instead of 150 ns and lasts 60 reference cycles after the first reference edge. KLU is used in every whole-loop run.
