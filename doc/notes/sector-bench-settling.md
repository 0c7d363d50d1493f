# Sector bench settling

## Seen

The first bench read 1.3 mA of pre-driver current in bypass mode at 700 MHz (tt) and an 81 mV drop across vclkf. Before the rail step the grid edges crept by 0.4 ps per cycle, so the edge shift read 6.5 ps.

## Cause

The vclkf time constant is 32 ns. The buffer starts from a quiescent operating point with vclk at the rail, so at 30 ns vclk is still falling and its capacitor supplies part of the pre-driver current. The loaded drop is 122 mV (2.8 mA through 43 ohm).

## Fix

The bench now measures the filter capacitance in an ac run, adds the charge that the capacitor gives up during the measurement window to the supply current, and starts the edge-shift run with `.ic` on vclk, the level shifter's vclk and the midrail at their loaded levels. The level shifter's own self-bias still creeps before the step, so the line through the edges before the step is removed from the delays.
