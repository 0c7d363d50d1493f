# Model bench read window at ss and -40 C

## Seen

At ss_cold the model bench stopped in its tuning staircase with `ValueError: 1 rising crossings found, at least 2 needed` in band 6 (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold`, on the commit before the fix). Each level was read over 10 ns, and at vctrl 0.80 V the ring bench gives 144.0 MHz in band 6 and 128.7 MHz in band 7 at this crossing, periods of 6.9 and 7.8 ns.

## Cause

A 10 ns window holds less than two periods of the slow bands on a cold ss ring, so it can hold a single rising edge and no whole period.

## Fix

The read window is 20 ns, which holds two periods down to 100 MHz, and the bench fails with the band and vctrl named if a level ever holds fewer than two. The settling time before each read stays at 20 ns. Since the window now extends further after each step, the table is read with vreg nearer its final value, so the tuning and the figures built on it move a little. At tt (`signoff sim signoff/dorac.toml model --corner tt`, model with parameters from the block benches and the extracted ring) the two windows give:

| Figure | 10 ns window | 20 ns window |
|---|---|---|
| tuning_fmax_mhz | 1160.4 | 1171.0 |
| kvco_n16_mhz_per_v | 1194.3 | 1210.2 |
| bandwidth_mhz, over N | 1.759 to 2.013 | 1.781 to 2.040 |
| phase_margin_deg, worst N | 59.33 | 59.20 |
| relock_us, worst N | 1.184 | 1.144 |
| jitter_rms_ps | 4.688 | 4.707 |
| relock_stale_us | 2.080 | 2.122 |
| cpu_tuning_s | 117.4 | 136.7 |
| cpu_s | 335.8 | 363.4 |

The signed-off rows at tt stay met, and `relock_stale` stays missed. At ss and ff (`signoff sim signoff/dorac.toml model --corner ss`, and `ff`) every row keeps its verdict with the 20 ns window: phase margin 58.38 and 59.73 deg, relock 1.561 and 1.024 us, jitter 4.10 and 3.40 ps, and `relock_stale` 3.10 and 2.04 us. The tuning runs cost 1.16 times their former CPU and the whole bench 1.08 times, both runs on the same machine. With the fix the bench runs at all four crossings (`make crossings`).

The staircase was later rebuilt so that every level settles before it is read, and the window check stayed (`model-tuning-settled-reads.md`).
