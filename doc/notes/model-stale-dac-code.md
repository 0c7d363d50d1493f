# Relock over 2 us with a stale DAC code

## Seen

The stored DAC code is kept through standby. With the N = 16 code found at 1.71 V and 125 C and the loop woken at 1.89 V and -40 C, the ring started 13.4 % fast at tt on the first band bank and relocked in 2.02 us, and the reverse started 9.0 % slow and relocked in 1.84 us (`signoff sim signoff/dorac.toml model --corner tt`, model on the schematic tuning at the two pairs). At ss the slower way took 2.98 us. On the re-planned band bank, with its lower gain, the errors at tt are 8.3 % and -5.7 % and the relock times 1.86 us and 1.72 us, so the row is met at tt. At ss the errors are 12.8 % and -11.7 % and the relock times 3.02 us and 2.62 us, so the row is missed there.

## Cause

The DAC spans a share of the rail, so a 10 % rise of the rail raises the preset by 10 %, and the ring is faster cold. Together they put the wake 10 to 20 % off frequency, and the pump then has to move vctrl by about 0.1 V through the filter's 117 pF before the phase can settle, which takes most of the 2 us.

## Fix

None in the model. The row `relock_stale` is printed at every corner and stays pending until the logic refreshes or corrects the code on a wake (for example a short DAC search after WAKE when the count is off by more than a few percent), which the logic owns.
