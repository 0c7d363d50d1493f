# Whole loop at tt: time step collapsed on the idle DAC

## Seen

The loop bench at tt (`signoff sim signoff/dorac.toml loop --corner tt,ss,ff`) stopped at 317 ns with "Timestep too small; trouble with node xdut.xcore.xdac.col0", 237 ns after the DAC was switched off.

## Cause

With `en` low the DAC's column lines are left with nothing but junction and gate capacitance and leakage. Such a node has no DC path, and the time step controller chases its numerical noise.

## Fix

The whole-loop deck sets `rshunt=1e12`, which puts 1 Tohm from every node to ground. It draws 1 pA at 1 V, so on the 117 pF of the filter it moves vctrl by less than 10 nV in a microsecond. A DAC that ties its internal nodes when it is off would remove the need for it.
