# Sector bench settling

## Seen

The first bench read 1.3 mA of pre-driver current in bypass mode at 700 MHz (tt) and an 81 mV drop across vclkf. Before the rail step the grid edges crept by 0.4 ps per cycle, so the edge shift read 6.5 ps.

## Cause

The vclkf time constant is 32 ns. The buffer starts from a quiescent operating point with vclk at the rail, so at 30 ns vclk is still falling and its capacitor supplies part of the pre-driver current. The loaded drop is 122 mV (2.8 mA through 43 ohm).

## Fix

The bench now measures the filter capacitance in an ac run, adds the charge that the capacitor gives up during the measurement window to the supply current, and starts the edge-shift run with `.ic` on vclk, the level shifter's vclk and the midrail at their loaded levels. The level shifter's own self-bias still creeps before the step, so the line through the edges before the step is removed from the delays.

## Drift still counted

Taking a line through the edges before the step away hides a bench that has not settled, and at ss and -40 C the edges still drifted by 1.1 ps/ns before the step. With the 3.5 nF filter (time constant about 110 ns) vclk also settles too slowly to start anywhere but at its loaded level.

The creep was the level shifter's coupling capacitor. The operating point charges it with the clock source low, while running it holds the input's mean, and it recovers through the 150 kOhm bias resistor with a time constant of about 8 ns. At 31 ns the final pfet gate edges still moved by 0.14 ps/ns at ss.

## Second fix

Every run now starts with `.ic` on the level shifter input (ring_out) at its running mean, as well as on both vclk nodes and the midrail. Each running point repeats its run when its settled vclk lands more than 10 mV from the level it was started at. No line is removed from the edge delays any more, and the bench prints the drift before the step (0.007 ps/ns at tt, 0.043 ps/ns at ss).
