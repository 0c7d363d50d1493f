# Loop bench: CPU over its budget

## Seen

The bench is allowed 25 CPU-minutes a corner. The runs before the sector changes of the merged main took 2191 s at tt and 1997 s at ss (`signoff sim signoff/dorac.toml loop --corner tt` and `--corner ss`).

| Part | tt (s) | ss (s) |
|---|---|---|
| block measurements and calibration | 320 | 307 |
| ring fit | 49 | 47 |
| 27 C solution and lead-in run | 235 | 167 |
| step run | 426 | 367 |
| ripple run | 749 | 711 |
| settling run | 411 | 397 |
| total | 2191 | 1997 |

## Cause

The two restarted transistor runs cost about 1.9 s (step, 50 steps a grid cycle) and 5 s (ripple, 200 steps a grid cycle) per simulated nanosecond, and the ripple run alone needs eight ripple periods after a skipped one. The settling run spends about 23 ms on each of some 16,000 time points, most of them around the reference and fb edges, in the 650 devices of the PFD, pump, DAC and logic buffers. The block measurements are those of the model bench and are needed for the calibration.

## Fix

The ring fit was cut from seven levels to five, the settling run's largest step raised from 100 ps to 500 ps (lock error 65.1 ps against 64.6 ps), and the lead-in run shortened from 200 ns to 150 ns. `bypass` failed its comparison in the settling run and in the lead-in run (note on bypass), so no run uses it, which adds about 40 s to the lead-in run at tt. The bench still needs about 33 to 37 CPU-minutes a corner, so the budget stays pending.

On the tree with the model bench's repaired measurements the bench took 2369 s at tt and 2174 s at ss (user time of `signoff sim signoff/dorac.toml loop`, both corners at once on a loaded machine). At tt the lead-in run took 262 s, the step run 442 s, the ripple run 759 s and the settling run 324 s, which leaves about 580 s for the block measurements and the ring fit. Power is now read in the lead-in run, and the ripple run's first reference cycle is kept free of ripple as the settling check, so the ripple run is no shorter.

The block measurements include the wake deck (about 140 s at tt in the model bench), whose figures the locked runs do not use except for the latency, and the lead-in run measures the latency itself on transistors. Dropping the wake deck and the tuning of bands that the calibration cannot choose is the next cut, and the budget stays pending until it is run.

## Third round

The loop bench no longer runs the model bench's wake deck (the lead-in run measures the latency in lock), the pump's charge table has five offsets in place of seven, and the lead-in run is 60 ns at 50 steps a cycle in place of 150 ns at 25, since the grid settles within 20 ns once coil_on has a driver of its own. The settling run grew from 100 to 150 reference cycles and the ripple run gained an 18 ns probe. With the three corners running at once on a machine with four to six jobs, the bench took 1677 s at tt, 1564 s at ss and 1875 s at ff (block measurements 222, 212 and 325 s, lead-in run 117, 87 and 113 s, step run 309, 258 and 367 s, probe and ripple run 634, 608 and 664 s, settling run 355, 364 and 373 s). The same runs took 1.3 to 1.4 times longer in the clean-clone CI run on 5144b01 (2217, 2122 and 2496 s), where eight benches share the machine. Part of the ripple run's saving is its start 20 ns earlier (`loop-ripple-settled.md`). ff is still over 30 CPU-minutes, and the budget stays pending.

## Control run and settled start

The ripple run gained a control run of the same length with no ripple, and a second probe. The bench took these CPU times (`signoff sim signoff/dorac.toml loop --corner X --out build/settled/X`, the three corners at once on a machine running six to eight jobs), against 1361, 1311 and 1482 s in the clean-clone run on eed4fbc.

| Part (s) | tt | ss | ff |
|---|---|---|---|
| block measurements and calibration | 139 | 120 | 179 |
| ring fit | 38 | 39 | 44 |
| divider load, start at the corner and lead-in run | 74 | 87 | 142 |
| step run | 249 | 213 | 319 |
| two probes, ripple run and control | 1037 | 964 | 1001 |
| settling run | 225 | 263 | 272 |
| total | 1762 | 1686 | 1957 |

Two cuts were made. The block measurements tune only the bands that the model's band search reads, each at the two levels around the middle DAC level, and the chosen band at all five, so five short runs of two levels and one of five replace eight runs of five levels. The restarted runs keep only the vectors they read (`.save`), where every node had been kept. The start at the corner costs 3 to 4 s at tt and ss and 35 s at ff, where its solution needs source stepping. The control itself costs as much as the ripple run, about 430 s a corner, so the bench is now over its 1800 s at tt and ff on this machine. The probe cannot be dropped, because the ring still runs 1400 to 1700 ppm faster at 200 steps a cycle than in the lead-in run.
