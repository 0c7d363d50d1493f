# No relock at ff with the pump's charge table

## Seen

At ff the model bench found no relock within 400 reference cycles at any N (`signoff sim signoff/dorac.toml model --corner ff`, model), so the bench exited with an error and every model row at ff went unjudged. The bandwidth (1.83 to 2.44 MHz), phase margin (58.1 to 59.9 degrees) and jitter (3.92 ps) figures were printed before the exit.

## Cause

The pump bench's charge table at ff (seven lock runs at pump code 4, vctrl 1.05 V) puts 40.4 to 43.4 fC into vctrl in each reference cycle over offsets from -50 to +50 ps, read again from that run's waveforms with `pump._charge_drift`. Its slope is about 30 uA, so the charge reaches zero only near -1.4 ns, and the model's loop settles there. The leakage that the same bench measures at ff is about 1 pA, so the 42 fC are not leakage. The tt table relocks every N within 1.3 us.

## Fix

The model takes the table as measured and prints its charge at zero offset, its slope and the static offset it gives (`pump_charge_at_zero_fc`, `pump_charge_slope_ua`, `pump_static_offset_ps`). The pump bench then gave the disabled DAC string a DC path (`rshunt`), since its lock runs at ff had left their initial vctrl, and checks that vctrl starts where it was set. With that table (-2.3 fC at zero offset, 82 uA slope, a static offset of 28 ps) and the re-planned band bank, every N relocks at ff in 0.78 to 0.96 us.
