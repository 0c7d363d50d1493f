# Relock over 2 us at ss

The relock row is judged from the loop model with parameters measured at the same corner. Every N starts from its stored band, DAC and pump codes, and the worst of six starting phase errors (-9.5, -5, -2, 2, 5 and 9.5 ns) is printed. The dividers are released without regard to the ref phase, so any error up to half a reference period can occur at a wake. The model adds 0.3 us of start delay.

| corner | bandwidth (MHz) | phase margin (deg) | relock (us) | N over 2 us |
|---|---|---|---|---|
| tt | 1.95 to 2.36 | 62.0 to 63.7 | 1.62 to 1.73 | none |
| ss | 1.88 to 2.28 | 59.5 to 62.3 | 1.89 to 2.06 | 9 (2.04 us), 10 (2.06 us), 15 (2.01 us) |
| ff | 1.81 to 2.40 | 61.6 to 62.4 | 1.31 to 1.39 | none |

## Cause

At every N and corner the worst case is a starting error of 9.5 ns in one direction or the other. The time to reach 100 ps grows with the size of the starting error, and at ss the same start leaves about 0.3 us more of settling than at tt. The regulator is also slower at ss (7.2 ns against 3.7 ns at tt), and the pump codes chosen leave a bandwidth of 1.9 to 2.0 MHz for N 9 and 10.

## Fix

None yet, so the row is reported as missed at ss. Releasing the dividers on a ref edge would bound the starting error at the wake, and a higher bandwidth target at ss would shorten the settling. Either change belongs to the wake sequence or the calibration, not to the bench.
