# Lock runs started away from their vctrl at ff

## Seen

With the disabled dac on `dacout` in place of a MIM capacitor, the pump bench's lock runs at ff read a net charge of about +42 fC per cycle at every fb offset. vctrl sat at 0.21 V instead of its initial 1.05 V. The log showed that the operating point failed in Newton iterations, in both gmin stepping methods and in source stepping, and no error line was printed.

## Cause

With `en` low the dac's string and its leg nodes float, tied to the rails only through off transistors. At −40 °C their leakage is far below the solver's conductance floor, so the operating point had no solution to converge to, and ngspice went on from a point that ignored the initial condition on vctrl.

## Fix

The lock runs and the leakage deck set `rshunt=1e12`, as the whole-loop deck does: 1 Tohm from every node to ground, 1 pA at 1 V, which moves the charge per cycle by 0.02 fC. Every lock run now checks that vctrl at the first reference edge lies within 20 mV of its initial value, so a failed start stops the bench instead of giving a figure.
