# Phase margin under 55 degrees at ss with the measured regulator and latency

## Seen

With the regulator's loop-gain crossover and the loop latency measured in place of the assumed 3.7 ns time constant and 1.5 ns, the phase margin at ss fell to 50.4 to 54.7 degrees over N = 8 to 16 on the first band bank (`signoff sim signoff/dorac.toml model --corner ss`, model with parameters from the schematic decks), against 55. On the re-planned band bank and regulator it is 54.4 to 56.8 degrees at ss, under 55 at N = 9, 11, 12 and 16.

| corner, band bank | regulator crossover (MHz) | latency (ns) | margin over N (deg) |
|---|---|---|---|
| tt, first | 17.4 | 2.17 | 57.0 to 59.4 |
| ss, first | 9.3 | 2.59 | 50.4 to 54.7 |
| tt, re-planned | 21.0 | 2.21 | 58.8 to 60.1 |
| ss, re-planned | 12.3 | 2.67 | 54.4 to 56.8 |

## Cause

On the first bank at N = 16 and ss the crossover was 1.92 MHz. There the regulator pole at 9.3 MHz cost 11.6 degrees, the half-period sampling delay 6.9 degrees and the latency 1.8 degrees, where the filter's zero and pole give about 70 degrees. On the re-planned bank the regulator pole at 12.3 MHz still costs about 10 degrees at 2.2 MHz. The 10 mV step response used before gave a time constant of 3.7 ns at tt (a 43 MHz pole) with the ring running, while the AC loop gain with the ring at its balanced operating point crosses at 17.4 MHz at tt and 9.3 MHz at ss. The two differ in the ring load as well as in method, and the AC crossover is the figure that sets the margin.

## Fix

None in the model: the bench prints what the measured blocks give. The margin returns above 55 degrees at ss if the regulator's crossover there reaches about 20 MHz, or if the calibrated crossover is lowered towards 1.8 MHz, which the bandwidth rows allow (1.98 to 2.23 MHz at ss now). The row stays pending until the regulator or the crossover target changes.

## Second attempt

The calibrated crossover target is lowered from 2.1 to 1.9 MHz, in the model's calibration and in the logic's pump-code thresholds (s G = 84.4 in place of 93.3). At 1.9 MHz the regulator pole at 12.3 MHz and the delays cost about 2 degrees less at ss while the filter's zero loses about 1 degree, and the crossover stays inside 1.5 to 3 MHz over the pump code's steps. The result is the model bench's figure in the sign-off run named in the README.
