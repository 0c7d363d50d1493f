# Block benches: read windows and waits by count

## Cause

The ring, pump, dividers and model benches read frequencies over windows fixed in nanoseconds and waited fixed times before reading. A window that holds one period of a slow band at ss and -40 C (band 7 near 200 MHz, 130 MHz at 0.80 V) gives no reading, and a wait that is long enough at tt leaves vreg moving at fs and 125 C. The frequency reader also accepted a window with a single whole period, although the rule is two. The pump bench's band survey at tt read bands 6 and 7 over one whole period (7 ns windows at 330 to 360 MHz).

## Fix

Every frequency read now needs two whole periods between its first and last rising edge. A run with a shorter window is repeated with every read twice and then four times as long. A run in which vreg still moves across a read window is repeated with every wait twice and then four times as long. The two repeats are counted separately (`ring.stretched`), and the run fails with a message naming the count that ran out.

| bench | reads | settle criterion |
|---|---|---|
| ring, tuning, gain and power points | 15 ns first, stretched | vreg moves less than 5 mV across the window |
| ring, regulator step | 15 ring periods before the step, 21 after, at band 3's frequency at 1.05 V from the tuning table | vreg drifts less than 0.1 mV across either read |
| pump, band survey and band staircases | 7 ns first, 14 ns for bands 4 to 7, stretched | vreg moves less than 5 mV across the window |
| dividers, fastest ring point | 7 ns first, stretched | vreg moves less than 5 mV across the window |
| model, tuning and pairs | 20, 10 and 6 ns first, stretched | vreg moves less than 0.1 mV across the window, as before |
| model, wake deck | last 24 ring periods before the strong leg turns off, last 8 tap edges, vclk over 8 ring periods | ring within 5 % of its settled frequency before those periods |

The 5 mV criterion of the ring chain is about 0.5 % of the frequency. At tt the 1.30 V level of the ring bench's staircase moves 2.9 mV across its window, the pump survey at most 0.73 mV, and the dividers bench's fastest point 1.1 mV, so none of them is repeated at tt. The pump bench's lock runs and droop run already count reference cycles.

## Result

Runs of `signoff sim signoff/dorac.toml BENCH --corner tt --out build/runs/NAME -j 1` (`--samples 0` for the pump) on 0d6f843 and on the fix.

| bench | figures | CPU before (s) | CPU after (s) |
|---|---|---|---|
| ring | all 18 equal | 299 | 256 |
| pump | spur and static offset equal; the survey's slow bands move the chord gains of N 8, 9, 12 and 13 by 0.5, -5.4, 1.5 and -1.1 % | 265 | 258 |
| dividers | all 31 equal | 55 | 65 |
| model | 214 equal; `wake_vclk_step_mv` 19.823 to 19.838, read over 8 ring periods instead of 10 ns | 565 | 602 |

The CPU figures move with the machine's load, and the ring, dividers and model benches ran the same decks before and after.

At the crossing of ss and -40 C and at fs and 125 C, `signoff sim signoff/sweeps/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/runs/NAME` finished with no crash for the ring, pump and dividers benches. The ring bench's tuning doubled every band's waits at both corners (vreg moved 5 mV or more), and at ss and -40 C it also doubled the read windows of bands 4 to 7. The regulator step needed no repeat.

| figure | ss_cold | fs_hot |
|---|---|---|
| `ring.fmin_mhz` | 116.8 | 182.9 |
| `ring.fmax_mhz` | 993.7 | 906.1 |
| `ring.kvco_norm_per_v` | 1.396 | 0.977 |
| `ring.follower_gain` | 1.175 | 1.163 |
| `ring.bandwidth_mhz` | 32.6 | 33.9 |
| `ring.rejection_80mhz_db` | -54.3 | -53.3 |
| ring CPU (s) | 642 | 632 |
| `pump.static_offset_ps` | 6.17 | -299.2 |
| `pump.spur_dbc` | -55.42 | -43.12 |
| pump CPU (s) | 226 | 271 |
| `dividers.speed_margin_mhz` | 298.1 | 272.6 |
| dividers CPU (s) | 54 | 54 |

The pump and dividers figures equal those of the crossings table. At ss and -40 C the ring bench's `fmax_mhz` rises from 974.2 to 993.7 MHz, because every level of band 0 is now read after waits twice as long. The ring bench's CPU there rises from about 296 s (the oscillator document's table) to 642 s, within the 30 minutes of a bench. The pump's static offset at fs and 125 C is the design's own miss listed in the crossings table, not a bench failure.

The model bench at ss and -40 C (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold --samples 0 -j 1`) ran with no repeat and no crash in 747 s of CPU. Its rows equal the crossings table (bandwidth 1.723 to 2.156 MHz, phase margin 57.74 degrees, relock 1.541 us, jitter 4.744 ps, stale relock 3.023 us), and the wake deck's start delay is 218.5 ns.

## Cost at ss

At ss (`signoff sim signoff/dorac.toml ring --corner ss --out build/runs/after_ring_ss -j 1`) every band of the ring bench's tuning also moved 5 mV or more across a window and was run again with its waits doubled, and bands 6 and 7 with their read windows doubled. The bench took 562 s of CPU, against 295 s in the oscillator document's table, and its figures move with the longer waits: `fmax_mhz` 880.1 (863.8 in that table), `fmin_mhz` 157.9 (160.5), `kvco_norm_per_v` 0.936 (0.90), `follower_gain` 1.175 (1.148). That table comes from an earlier run, so the comparison is not exact. The regulator step needed no repeat.

At ff (`signoff sim signoff/dorac.toml ring --corner ff --out build/runs/after_ring_ff -j 1`) no band was repeated. The bench took 326 s of CPU, with `fmin_mhz` 279.0, `fmax_mhz` 1395.4 and `kvco_norm_per_v` 1.345.
