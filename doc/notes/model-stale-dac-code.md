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
