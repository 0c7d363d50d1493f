# Model against transistors on a reference step

## Seen

The step run restarts the whole transistor deck in lock and delays the reference by 300 ps at its first cycle. The PFD saw a step of 418 ps at tt and 454 ps at ss (the kit inverter on ref and the restart disturbance add to the 300 ps). The model was started locked at the grid frequency that the transistors ran at before the step, with the same step.

| Cycle | tt transistors (ps) | tt model (ps) | ss transistors (ps) | ss model (ps) |
|---|---|---|---|---|
| 0 | -417.9 | -417.9 | -453.9 | -453.9 |
| 1 | -385.1 | -316.5 | -428.9 | -315.7 |
| 2 | -343.2 | -214.8 | -362.9 | -160.5 |
| 3 | -303.2 | -133.1 | -297.6 | -30.1 |
| 5 | -236.5 | -22.2 | -197.0 | 141.3 |
| 7 | -186.2 | 40.7 | -137.3 | 227.4 |
| 9 | -152.1 | 74.3 | -103.8 | 264.6 |

The transistors correct the step about three times more slowly than the model, and the model overshoots through zero. The largest difference is 54 % of the step at tt and 81 % at ss, against a limit of 20 %.

## Cause

In the first trial at tt, the DN pulse of a 386 ps step moved 7 fC onto the filter where Icp times the error gives 11.6 fC, and the pump's output responded some 0.45 ns after fb. The model applies the ideal Icp times the error at once. At ss the lead-in run ended 0.35 % below 800 MHz, and the model, started at that frequency, drifts late while the transistors do not, which points to a difference in the frequency after the restart as well.

## Fix

None in the bench. The pump's measured charge against phase offset and its response delay belong in the model, and the row `model_agreement` stays pending until the model carries them.

With the model carrying the pump's measured charge against phase offset, its leakage, the measured latency and the regulator's crossover, the largest difference was 49.5 % of a 502.6 ps step at tt and 37.1 % of 524.3 ps at ss (`signoff sim signoff/dorac.toml loop --corner tt` and `--corner ss`). At tt the transistors ended the ten cycles at -178 ps and the model at 50 ps, so the model still corrects faster and overshoots. The row stays pending.

## After the restart was put on frequency

Two faults of the step run were found and mended: the lead-in run ran the ring 0.2 to 0.4 % slower than the step run because of its larger time step (`loop-step-dispersion.md`), and a shared tie moved the band bits (`loop-coil-on-kick.md`). Both made the transistor loop drift against its own correction. With both mended (`signoff sim signoff/dorac.toml loop --corner X`, schematic against model), the restart ran at 800.02 MHz at tt and 799.69 MHz at ss before the first reference edge.

| Corner | step (ps) | transistors at cycle 9 (ps) | model at cycle 9 (ps) | `model_error_pct` |
|---|---|---|---|---|
| tt | 377.6 | 3.3 | 37.5 | 10.2 |
| ss | 330.3 | 103.5 | 3.0 | 44.0 |
| ff | 385.4 | -1.9 | 69.8 | 26.7 |

The row is met at tt. At ss the transistors now correct faster than the model and settle some 100 ps late with the fb period back within 1 ps of 20 ns, so the transistor loop holds a standing phase offset there that the model, whose charge table comes from the pump bench's PFD at pump code 4, does not have. At ff the model overshoots while the transistors do not. Neither cause has been measured on its own, and the row stays pending for ss and ff.

## After the start was settled at the corner

The standing offset at ss was not the loop's own. The lock start had been solved at 27 C, and the pump's bias loop had not settled at the step, so the pump gave more charge than its steady charge at ss in the first cycles after the step and less at ff (`loop-corner-start.md`). The late settling at ss was the overshoot of that stronger correction, and the model's overshoot at ff mirrored the weaker one. With the start solved at the corner, the pump's supply current before the step lies within 0.05 % of the pump bench's at the same code and vctrl (`signoff sim signoff/dorac.toml loop --corner X`, transistors with the extracted ring against the model).

| Corner | step (ps) | transistors at cycle 9 (ps) | model at cycle 9 (ps) | `model_error_pct` |
|---|---|---|---|---|
| tt | 358.5 | 6.4 | 35.2 | 8.1 |
| ss | 369.9 | -20.3 | 9.3 | 8.0 |
| ff | 371.0 | 27.5 | 68.5 | 18.2 |

The row is met at every corner. At ff the model still corrects faster than the transistors, with its charge table taken at pump code 4 while the loop runs at code 3.

With the charge table taken at the pump code that calibration chose and at the locking vctrl, and the rail filters in place, the clean-clone run on bdd54d5 reads `model_error_pct` 12.0, 12.2 and 11.9 % at tt, ss and ff, for steps of 356, 373 and 371 ps (loop bench, extracted ring, against the model). The model now ends the ten cycles further from zero than the transistors at every corner (49.9 against 23.7 ps at tt, 22.8 against -16.3 ps at ss and 64.3 against 34.9 ps at ff), so it corrects a little more slowly.

## With the long pulses in the charge table

With the pump's charge at -2 and +2 ns added to the table, the loop bench at tt reads `model_error_pct` 7.31 % for a step of 358 ps (`signoff sim signoff/dorac.toml loop --corner tt` on cd34c74, 1411 s of CPU), where the table within 50 ps of lock gave about 12 %. A step of 358 ps lies between the table's 50 ps and 2 ns points, where the pump already delivers less than its static current.
