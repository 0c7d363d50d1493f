# Reference spur read low from pump ripple

The first `spur_dbc` removed the mean and the linear drift with a joint least-squares fit of an offset, a line and the f_ref sine and cosine over the last whole reference periods. On a sine ripple it was exact, but it read the spur low once the ripple carried harmonics of f_ref, as pump ripple always does. The test signal was a 5 mV trapezoid pulse (200 ps wide at half height, 20 ps edges) every 20 ns, whose fundamental amplitude is known in closed form.

| whole periods in the record | error of the joint fit (dB) | error of the fix (dB) |
|---|---|---|
| 2 | -0.58 | < 1e-5 |
| 3 | -0.24 | < 1e-5 |
| 6 | -0.06 | < 1e-5 |
| 20 | -0.005 | < 1e-5 |

A sine ripple with a second harmonic three times its size, over 7.3 periods, was read 0.07 dB low by the joint fit.

## Cause

Over whole periods a harmonic is orthogonal to a constant but not to a ramp, so the harmonics pulled the fitted drift away from zero. The fitted line in turn correlates with the f_ref sine over the window and took part of the fundamental with it. The error falls with the number of periods, which is why short pump records were hit hardest.

## Fix

The drift is now taken from the mean of the ripple over each whole reference period, because a period mean contains no harmonic of f_ref. A least-squares line through these means and the period centers is subtracted, and the f_ref component is then projected out with trapezoidal weights over the same whole periods. The result is exact for any periodic ripple plus a linear drift, so `spur_dbc` now needs at least two whole reference periods. The test `test_spur_of_pump_pulses` uses 2.4 periods with drift and fails the old method by 0.46 dB.
