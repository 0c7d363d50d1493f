# Tuning table read before each level had settled

## Seen

The model bench read its tuning staircase (0.80 to 1.30 V in 125 mV steps) 20 ns after each step, over a 20 ns window, and took the gain at lock from the table's slope. A scratch run of the same chain at tt with every level held for 100 ns (not committed) showed vreg in band 0 still 68.3 mV below its final value 20 ns after the step to 1.30 V, 16.6 mV below at 40 ns and 0.38 mV below at 60 ns. Settled, band 0 ran at 1203.1 MHz there, where the bench's table (`signoff sim signoff/dorac.toml model --corner tt` before this change) read 1171.0 MHz. At ss the same step needed about 95 ns before vreg moved less than 0.1 mV across a 20 ns window, with vreg at 1.542 V on a 1.71 V rail. In the bench's run before this change the model's gain at lock at ss was 778 MHz/V (band 0, 1.104 V), where the ring bench gives 854 MHz/V in the same band at 1.096 V (`signoff sim signoff/dorac.toml ring --corner ss`).

## Cause

After a vctrl step vreg slews at 3 to 5 mV/ns and then settles with a small overshoot at the regulator's loop-gain crossover, more slowly near the rail. Every level above the first was read on the way up, so the upper levels read low and the table's slope at the locking vctrl was wrong by several percent.

## Fix

The table is one transient that reads all 8 bands at each vctrl level, so vreg slews across the range once. Each wait is a fixed time plus a few time constants of the regulator's loop-gain crossover, measured just before the run (`doc/model.md`, Tuning table). Each read measures how far vreg moved across its window, and the run fails at 0.1 mV. The table has three levels (0.85, 0.9875 and 1.125 V), and the gain at lock comes from a pair of points 25 mV either side of each N's locking vctrl, read in a second run.

Four failures were met on the way, in the model bench at tt unless the run names another corner:

| Run | Seen | Cause | Change |
|---|---|---|---|
| stale-code table at 1.71 V and 125 C | first level moved +2.19 mV after a 40 ns wait and +0.17 mV after 80 ns | vreg crept up for about 100 ns after the ring started, a slower tail than the regulator's crossover gives (its source was not measured) | the stale-code tables wait longer before their first read, 40 ns plus 6 time constants (14 ns each there) |
| pairs | a 6 ns window at about 470 MHz held fewer than two whole periods | the check counted rising edges inside the window | the window's length is compared with the measured period, and vreg is averaged over one period at each end |
| stale-code table at 1.89 V and -40 C | the step to 1.25 V moved -0.20 mV after a 73 ns wait | vreg slewed at 4.3 mV/ns for 63 ns and overshot by 0.27 mV | a step waits longer, now 25 ns plus 2 time constants plus 250 ns per volt |
| model bench at ss_cold (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold`) | band 0 at 1.20 V moved +0.35 mV after an 86 ns wait | with about 0.3 V of headroom at 1.71 V and -40 C vreg slewed for 75 ns and then crept over its last 2 mV for more than 60 ns | the top level is 1.125 V, just above the DAC's mid-code level at ff (1.12 V) |

The bench's figures before and after the change, from `signoff sim signoff/dorac.toml model --corner X` (model with parameters from the block decks and the extracted ring), are below. The earlier column is the run before this change, and the later one is `make logic-params` with it.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| gain at lock at N = 16 (MHz/V) | 1210 | 1288 | 778 | 842 | 1168 | 1159 |
| pump code, DAC code at N = 16 | 3, 18 | 3, 18 | 7, 41 | 6, 41 | 3, 24 | 3, 24 |
| bandwidth over N (MHz) | 1.78 to 2.04 | 1.78 to 2.03 | 1.76 to 2.03 | 1.76 to 1.97 | 1.75 to 2.18 | 1.76 to 2.03 |
| phase margin, worst N (deg) | 59.2 | 59.3 | 58.4 | 58.9 | 59.7 | 60.1 |
| relock, worst N (us) | 1.14 | 1.22 | 1.56 | 1.64 | 1.02 | 1.00 |
| jitter (ps) | 4.71 | 4.82 | 4.10 | 4.39 | 3.40 | 3.39 |
| relock_stale (us) | 2.12 | 2.12 | 3.10 | 3.18 | 2.04 | 1.60 |
| tuning, pairs and stale-code runs (CPU s) | 197 | 178 | 191 | 209 | 218 | 196 |
| whole bench (CPU s) | 426 | 313 | 395 | 344 | 561 | 435 |

Every row keeps its verdict, and relock_stale is now met at ff. At ss_cold (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold`) the bench runs to its end, and its gain at lock at N = 16 is 1260 MHz/V against 930 MHz/V before the change and 1262 MHz/V from the ring bench at that crossing in the same band at 1.043 V. The ring bench gives 854 MHz/V at ss in band 0 at 1.096 V and 1149 MHz/V at ff in band 2 at 1.035 V, which the model's gain at lock now meets within 1.4 %. The runs before the change shared the machine with more benches, so the whole bench's CPU is not a fair comparison. The runs that this change touches took 0.90, 1.09 and 0.90 times the CPU of the former ones at tt, ss and ff, and the wait of the first version, which scaled with the time constant alone, had given 1.39 times at ss (pairs 95 s, stale-code tables 75 s).
