# Ring: a pump bench ring point read on a rising vreg

## Seen

With the plate-switched bank the pump bench at ff (`signoff sim signoff/dorac.toml pump --corner ff`, extracted ring, the other blocks schematic) exited in mismatch sample 9 with "band 4 frequency does not rise with vctrl". The survey gave 594.4 and 637.7 MHz at 1.025 and 1.075 V, and the added band 4 run gave 626.5 MHz at 1.125 V. The nominal run and the other nine samples passed.

## Cause

The added run starts vreg at 1.105 V, 20 mV below vctrl, while the regulator holds vreg at 1.2 times vctrl, near 1.35 V. In the nominal run vreg reached 1.351 V by 40 ns and stayed there. In sample 9 it rose at about 4.6 mV/ns and was still at 1.285 V when the frequency was read (40 to 47 ns), so the point was read about 65 mV low.

## Fix

The initial vreg of the pump bench's ring runs dated from a regulator of unity gain.

The pump bench's ring runs now start vreg at the regulator's ratio times the first vctrl level, less the same shortfall, as the model bench's tuning runs do.
