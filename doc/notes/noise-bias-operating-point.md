# Regulator noise deck in the bias cell's zero state

## Seen

The regulator's loop gain from the AC run never reached one (1e-4 at its largest), and the bias current into the regulator read 0.125 uA at the operating point, where the wake deck settles near 10 uA.

## Cause

Two faults. The bias cell has a second, zero-current solution, which the operating point found in the regulator deck although the same cell started in the pump deck. The broken-loop copy of the regulator (`reg_open`) also had its new feedback port placed last in the subcircuit, and the instance still named it third, so the enable and the bias input were shifted by one pin.

## Fix

Every noise deck that holds the bias cell sets `.nodeset` on its outputs (0.8 V) and on its two internal gates (0.77 V and 0.9 V, the pump deck's operating point at tt), and the instance follows the port order of `reg_open`. The regulator then reads a crossover of 17.4 MHz with 70 degrees of margin at tt.

ngspice also writes the `.noise` spectrum in V/sqrt(Hz) (it is squared on reading), leaves the integrated plot current after the analysis (the spectrum is read after `setplot previous`), and drops the first frequency in some runs, so each sweep starts and ends a step outside the common frequency grid.
