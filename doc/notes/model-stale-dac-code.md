# Relock over 2 us with a stale DAC code

## Seen

The stored DAC code is kept through standby. With the N = 16 code found at 1.71 V and 125 C and the loop woken at 1.89 V and -40 C, the ring starts 13.4 % fast at tt and relocks in 2.02 us. The reverse starts 9.0 % slow and relocks in 1.84 us (`signoff sim signoff/dorac.toml model --corner tt`, model on the schematic tuning at the two pairs). At ss the slower way took 2.98 us in the first run of this check.

## Cause

The DAC spans a share of the rail, so a 10 % rise of the rail raises the preset by 10 %, and the ring is faster cold. Together they put the wake 10 to 20 % off frequency, and the pump then has to move vctrl by about 0.1 V through the filter's 117 pF before the phase can settle, which takes most of the 2 us.

## Fix

None in the model. The row `relock_stale` is printed at every corner and stays pending until the logic refreshes or corrects the code on a wake (for example a short DAC search after WAKE when the count is off by more than a few percent), which the logic owns.
