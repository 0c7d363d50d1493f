# Behavioural loop: phase-integrator oscillator stalled

## Seen

The first development deck with every block behavioural used a ring made of a B-source current into a 1 nF capacitor, so that the capacitor voltage counted cycles, and an output of tanh(sin(2 pi phase)). A run of 4.2 us had not finished after 14 minutes of CPU, and the 210 ns release run alone took about a minute.

## Cause

The phase node climbs to thousands of volts over the run. The relative tolerance then allows volts of error on it, so the time step controller fights the sine of a large argument, and every comparator-style B-source (`v(x) > 0.9`) adds a discontinuity that cuts the step.

## Fix

The behavioural ring is now an XSPICE `d_osc` driven by vreg, the pump current is proportional to `v(up) - v(dn)` without comparators, and the level shifter uses a tanh. The same 1.3 us run takes 105 s. The behavioural loop locks at 801.5 MHz (band 6, DAC code 31, pump code 4), with the phase error falling from 1.9 ns to 0.2 ns over 46 reference cycles.

A first fb edge right after the dividers' release, which the free-running behavioural divider gives, set DN for 18 ns before the first reference edge and pulled vctrl down by 170 mV. The transistor dividers launch their first fb edge 2M clock edges after release, so the loop bench places the first reference edge relative to that edge and never sees a stale one.
