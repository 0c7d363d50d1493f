# Relock over 2 us with a stale DAC code

## Seen

The stored DAC code is kept through standby. With the N = 16 code found at 1.71 V and 125 C and the loop woken at 1.89 V and -40 C, the ring started 13.4 % fast at tt on the first band bank and relocked in 2.02 us, and the reverse started 9.0 % slow and relocked in 1.84 us (`signoff sim signoff/dorac.toml model --corner tt`, model on the schematic tuning at the two pairs). At ss the slower way took 2.98 us. On the re-planned band bank, with its lower gain, the errors at tt are 8.3 % and -5.7 % and the relock times 1.86 us and 1.72 us, so the row is met at tt. At ss the errors are 12.8 % and -11.7 % and the relock times 3.02 us and 2.62 us, so the row is missed there.

## Cause

The DAC spans a share of the rail, so a 10 % rise of the rail raises the preset by 10 %, and the ring is faster cold. Together they put the wake 10 to 20 % off frequency, and the pump then has to move vctrl by about 0.1 V through the filter's 117 pF before the phase can settle, which takes most of the 2 us.

## Fix

None in the model. The row `relock_stale` is printed at every corner and stays pending until the logic refreshes or corrects the code on a wake (for example a short DAC search after WAKE when the count is off by more than a few percent), which the logic owns.

## With the drawn ring

On the extracted ring, with its series resistors shortened to 1.2 um, the row is missed at every corner: 2.08 us at tt, 3.06 us at ss and 2.08 us at ff (`make logic-params`, model bench). The wake now starts 15.8 % fast at tt, 17.3 % at ss and 13.0 % at ff, because the shorter resistor leaves more of the stage delay to vreg. Three changes were tried on the model alone, with the same stale tables (a scratch script around `stale_relock` in dorac/characterise.py, not committed):

| attempt | tt (us) | ss (us) | ff (us) |
|---|---|---|---|
| as built | 2.08 | 3.06 | 2.08 |
| 1: pump current 1.5 times during the relock | 2.06 | 2.90 | 1.54 |
| 2: pump current twice during the relock | 2.02 | 2.76 | 1.44 |
| 3: DAC levels from a reference that does not follow the rail | 1.32 | 2.40 | 1.78 |

Attempt 3 shows that the rail share of the DAC causes most of the error at tt (the wake error falls from 15.8 % to 1.5 %), but at ss the relock still takes 2.4 us from a 4.8 % error, and a rail-independent reference would give up the rail-ratio span that keeps the DAC's range at 1.71 V. A stronger pump does not shorten the tail, which is set by the filter zero. The row stays pending until the logic corrects the code on a wake.

## With the shortened wake

With the dividers released 300 ns after the wake pin, `relock_stale` is 2.30 us at tt, 3.20 us at ss and 1.84 us at ff (model bench, `signoff sim signoff/dorac.toml model --corner X` with the model's release held at 300 ns, extracted ring). The cold wake starts 22.6 % (tt), 27.7 % (ss) and 22.8 % (ff) fast, and the hot wake 16.1 %, 18.5 % and 13.8 % slow. Past the release most of the time goes to the loop's settling after it has slewed vctrl, because the pump moves vctrl by about 0.1 V within the first few hundred nanoseconds.

## Correction from the stored gain

Calibration already reads the ring's gain as the change of the fb count over 16 DAC codes in 1024 reference cycles. A wake can compare the ring with the target before the dividers are released and move the preset code by the error over that gain. The trade was measured on the model from the parameters of the same bench runs (a scratch script around `stale_relock` and `relock` in dorac/characterise.py, not committed), as follows.

- The ring is counted open loop, with the preset closed and the PFD not armed, over a number of reference cycles from CLOSE entry (two synchroniser cycles plus the start delay rounded up: 180 ns at tt and ff, 240 ns at ss). The count includes vreg's departure during the start, and its phase is taken at both ends of one count.
- A count two or more from its expected value moves the code by the error over the stored gain. In the two-step form the ring is counted again at the new code, and the code moves once more along the line through the two counts.
- A code step waits for the DAC's settling to 1 mV, taken as its full-scale settling (170 ns at tt, 228 ns at ss, 126 ns at ff) scaled by the logarithm of the step, and one more cycle loads the code. The dividers are then released.
- The ordinary relock is the worst over every N and start error with the same count, and `relock_stale` the slower way round at N = 16.

Attempt 0 counted fb after the release with the PFD armed. The loop's proportional step then removes most of the error within the first cycles, so a 16-cycle count at tt read 17 for a wake 22.6 % fast and never triggered. The count must come before the PFD is armed.

| attempt | count | relock tt / ss / ff (us) | relock_stale tt / ss / ff (us) |
|---|---|---|---|
| none, release at CLOSE entry | | 1.08 / 1.62 / 0.90 | 2.18 / 3.14 / 1.72 |
| none, release at 300 ns | | 1.20 / 1.68 / 1.02 | 2.30 / 3.20 / 1.84 |
| 1: one step | fb over 16 cycles | 1.42 / 1.96 / 1.24 | 2.65 / 3.55 / 2.04 |
| 2: one step | div23's divide-by-2 output over 4 cycles | 1.18 / 1.72 / 1.00 | 2.41 / 3.19 / 1.80 |
| 3: two steps | div23's divide-by-2 output over 4 cycles | 1.18 / 1.72 / 1.00 | 2.00 / 2.48 / 1.51 |
| 4: two steps | div23's divide-by-2 output over 8 cycles | 1.26 / 1.80 / 1.08 | 2.01 / 2.40 / 1.71 |
| 5: two steps | the grid over 4 cycles | 1.18 / 1.72 / 1.00 | 1.85 / 2.24 / 1.55 |

One step fails because the stored gain belongs to the other end of the range. At tt the ring's gain near its calibrated code is 294 counts over 16 codes cold and 168 hot, so the cold wake is over-corrected (22.6 % fast becomes 13 to 19 % slow in attempt 2) and the hot one under-corrected (16.1 % slow becomes 5 to 6 % slow). The fb count of attempt 1 resolves only 6 % and costs 320 ns. The second count measures the gain where the ring now runs. Attempts 4 and 5 then leave the wake within 2.5 % of the target, while attempt 3, at about 3 % a count, can stop up to 6 % off because a second count one away from its target moves nothing. No ordinary wake at any N moved its code in any attempt.

The correction meets the row at ff and, with the grid count, at tt, but not at ss. There the corrected release comes about 800 ns after the wake and the settling after it is still 1.38 us, the same as in an ordinary relock. Every ordinary relock pays the count, 100 ns with a four-cycle count, which at ss takes the release to 340 ns and the relock to 1.72 us, past the 300 ns release and the 1.6 us budget. The row stays pending. The count and correction need a change of the logic's wake sequence, which the logic owns.
