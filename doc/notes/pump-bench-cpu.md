# Pump bench too slow for mismatch samples

The `spur` row runs the `pump` bench for 10 mismatch samples, and one sample took 308 s of ngspice CPU at tt for only three N values (8, 12 and 16).

| runs | CPU (s) |
|---|---|
| `ring.tuning`, 8 bands over 0.80, 1.05 and 1.30 V | 151 |
| `ring.gain`, 3 points | 58 |
| locked ripple search, 7 runs | 73 |
| droop | 12 |
| pump currents, 16 codes | 8 |
| mismatch and dac leakage | 6 |

## Cause

The ring cost two thirds of the sample. Every band ran as its own transient with a 40 ns start-up, three 43 ns levels and a time step set by the fastest band before it. Each `ring.gain` call used the 8 ps default step, which is a fiftieth of a 2.5 GHz period, for points below 850 MHz.

## Fix

The ring gain is still simulated in the bench, but only where the spur needs it, and every simulated level serves each N that falls near it.

1. A survey run starts band 7 at vctrl 1.025 V, steps through bands 6 to 0, raises vctrl to 1.075 V and steps back to band 7. A band switch at a fixed vctrl settles within 5 ns and a 50 mV vctrl step within 30 ns, so each band level takes 12 ns and each vctrl level 37 ns. The time step is a fiftieth of the period at 1.25 times the highest N frequency (20 ps).
2. For each N the band is the one whose vctrl lies nearest 1.05 V, from the straight line through the two survey points of each band.
3. A chosen point outside 1.025 to 1.075 V gets a rising staircase in its band, on a 50 mV grid through the survey levels, so that it lies between two simulated levels. Falling steps are avoided because vreg falls only at the pace of the ring load.
4. The vctrl of each N is interpolated on the simulated levels of its band, and the gain is the segment slope interpolated between segment centres.

At tt this takes two runs (the survey and a staircase of band 7 at 0.875, 0.925 and 0.975 V), against eleven before. The pump currents are read for code 4 only, and the constant inputs of the lock runs share one buffer for each level.

## Result

`spur_dbc` is now reported for every N from 8 to 16. The nominal run at tt takes 134 s of ngspice CPU, against 308 s for three N values before, and two mismatch samples took 132 s and 150 s. About 70 s of each sample is the locked ripple search (7 or 8 runs), which is now the largest part, and the two ring runs take about 35 to 40 s. The points agree with the previous bench within 0.2 % in kvco and 0.3 mV in vctrl. Points inside the survey levels take the chord over 50 mV as their gain, which is why N 15 and N 16 show the same figure.

| N | band | vctrl (V) | kvco (MHz/V) | spur (dBc) |
|---|---|---|---|---|
| 8 | 7 | 0.902 | 1198 | -62.3 |
| 9 | 7 | 0.943 | 1238 | -62.0 |
| 10 | 7 | 0.982 | 1279 | -61.8 |
| 11 | 7 | 1.021 | 1308 | -61.6 |
| 12 | 7 | 1.059 | 1324 | -51.7 |
| 13 | 5 | 1.036 | 1485 | -60.5 |
| 14 | 4 | 1.038 | 1574 | -60.0 |
| 15 | 3 | 1.034 | 1687 | -59.4 |
| 16 | 3 | 1.064 | 1687 | -49.6 |

The spur of each N uses the larger ripple of the two lock points either side of its vctrl, so N 12 and N 16, whose points lie just above 1.05 V, take the ripple at 1.30 V (197 uV) and set the worst figure.

Under mismatch the spur moved from -49.56 dBc (nominal) to -49.43 and -49.83 dBc in the two samples, and the band of N 13 and N 15 moved to the slower neighbour (6 and 4), because those points lie close to half way between two bands.

At the other corners the same two ring runs serve all nine N values.

| corner | worst spur | at N (band, vctrl) | CPU |
|---|---|---|---|
| tt | -49.6 dBc | 16 (3, 1.064 V) | 134 s |
| ss | -47.9 dBc | 15 (1, 1.063 V) | 144 s |
| ff | -62.0 dBc | 16 (6, 1.039 V) | 156 s |

At ff band 7 reaches N 8 to 15 and its staircase runs from 0.825 V. The survey step is set by 1.25 times the highest N frequency, so the fastest bands at ff (above 1.2 GHz) are read with fewer than 50 steps per period. They are only read to rule them out, and no N lands in them.

## Wider interpolation bracket

A 25 ps bracket for the balanced fb offset, in place of 5 ps, was tried with the charge table cut to five offsets. In the clean-clone CI run on 5144b01 the ten mismatch samples made 80 lock runs, against 88 with the 5 ps bracket in the run on dd5ac9a, about 2 CPU-minutes. The bracket was set back to 5 ps, because the ripple is interpolated between the bracketing runs and the saving is small against the bench's 54 to 69 CPU-minutes.
