# Whole loop at tt: time step collapsed on the idle DAC

## Seen

The loop bench at tt (`signoff sim signoff/dorac.toml loop --corner tt,ss,ff`) stopped at 317 ns with "Timestep too small; trouble with node xdut.xcore.xdac.col0", 237 ns after the DAC was switched off.

## Cause

With `en` low the DAC's column lines are left with nothing but junction and gate capacitance and leakage. Such a node has no DC path, and the time step controller chases its numerical noise.

## Fix

The whole-loop deck sets `rshunt=1e12`, which puts 1 Tohm from every node to ground. It draws 1 pA at 1 V, so on the 117 pF of the filter it moves vctrl by less than 10 nV in a microsecond.

This was not enough. In the sign-off run at tt (100 reference cycles) the transient stopped again at 1.647 us with "Timestep too small; trouble with node xdut.xcore.xdac.code0b", inside the idle DAC. The waveform written up to that point shows the loop locked: the phase error fell from 1943 ps to below 100 ps at cycle 17 and stayed between -13 and -47 ps from cycle 28 to cycle 78, so the largest error over cycles 38 to 78 is 47 ps. A DAC with far fewer devices and no floating nodes when off (an R-2R ladder of 62 devices) has been designed and is kept apart from the main line until it has been run in the whole loop.

The string DAC was then replaced by the R-2R ladder (`doc/notes/dac-r2r-ladder.md`). With it disabled, every node of the ladder is tied to `dacout` through the ladder's resistors, and the NAND gates hold every leg at a driven level. The loop bench at tt (`signoff sim signoff/dorac.toml loop --corner tt`, trapezoidal method, 25 ps largest step) then ran its 100 reference cycles to the end: the phase error fell from 1946 ps to below 100 ps at cycle 18 and held between -59 and -71 ps from cycle 40 to cycle 100, so `lock_error_ps` is 68.5. The run took 3456 s of CPU in all, block measurements included. A run with a 50 ps largest step took 3442 s, so the step limit does not set the run time, and a run with Gear integration had not finished after the trapezoidal run had.
