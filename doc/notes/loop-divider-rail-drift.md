# Divider rail drift read through its own load pattern

## Seen

The clean-clone sign-off run read `step_vdiv_drift_mv` -1.73 mV and `ripple_vdiv_drift_mv` -1.70 mV at tt against 0.1 mV, while every other filtered rail stayed under 0.04 mV. At ff the bench read -1.25 mV before the step, -1.22 mV before the ripple and -3.35 mV over the lead-in run's last reference period (`signoff sim signoff/dorac.toml loop --corner ff`, extracted ring, the other blocks schematic).

## Cause

There were two causes. The figure was a line through the rail's means over the grid periods of 8 ns. `vdiv` carries the PFD, the dividers and the fb tap, whose load repeats every fb period, so the line read part of that pattern as a slope.

The rail was also drifting. In the same run's control, the rail's means over whole reference periods fell by 2.65, 1.54, 0.93, 0.57 and 0.34 mV, a settling with a 40 ns time constant towards a level 6.6 mV below the restart's. The restart had set the rail from a line through the filter resistor's current against the rail's slope, which assumes a steady load. With the load pattern of every fb period in it, that line found 0.085 nF where `vdivf` holds 0.40 nF.

## Fix

- Every filtered rail's drift is now the change between equal phases one fb period apart, the mean over the window's whole grid periods less the mean one fb period earlier. The load pattern drops out. In the step and ripple runs only the last 2.1 ns of the window lie an fb period after the restart's kick. `control_X_drift_mv` adds each rail's drift over the control run's five whole reference periods.
- The restart sets `vdiv` by the part still to settle. The filter's time constant comes from the cell alone at the corner carrying the load's mean current (40.5 ns at ff). The mean over the lead-in run's last fb period and its slope, from the change between equal phases over the last 6 ns, then give the settled mean, and the part still to settle is taken off the restart's point. At ff this lowered `vdiv` by 6.64 mV.

Once the reference runs and the PFD compares, the rail carries about 25 uA more than in the lead-in run at ff, from the control run's means over whole reference periods. The restart sets the rail for the held reference, which the step run keeps until its step. In the ripple and control runs, whose reference starts 3 ns after the restart, the rail then settles about 2.5 mV lower with its own time constant, which `control_vdiv_drift_mv` shows.

After the fix the bench reads `step_vdiv_drift_mv` 0.013, 0.046 and -0.018 mV, `ripple_vdiv_drift_mv` -0.041, -0.003 and -0.059 mV, and `control_vdiv_drift_mv` -0.42, -0.49 and -0.36 mV at tt, ss and ff (`signoff sim signoff/dorac.toml loop --corner X`, extracted ring). The loop document's section "Settled start" holds the rest.
