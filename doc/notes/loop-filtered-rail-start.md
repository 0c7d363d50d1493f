# Sector buffer's vclk still settling at the restart

## Seen

With the lock start solved at the corner, the lead-in run's last reference period showed the pump, vreg and the core's vclk settled, while the sector buffer's vclk still fell by 6.7 to 7.4 mV every reference period (`signoff sim signoff/dorac.toml loop --corner X`, the lead-in run's settling line).

## Cause

Both vclk nodes sit behind a `vclkf` cell, a resistor of 26 to 36 ohm with about 3.4 nF behind it, so each rail settles with a time constant of 90 to 125 ns. In the start's solution the ring is stopped and neither the level shifter nor the sector buffer draws current, so both rails start at the supply. The sector buffer's pre-drivers draw about 1.9 mA in lock, so its vclk must fall by 51 to 66 mV, and the 60 ns lead-in run covers only about a third of that.

## Fix

The lead-in run's last 22 ns give, for each filtered rail, the load's mean current and the capacitance from a line through the resistor's current against the rail's slope, and the resistance from the drop. The restarts take each rail at the level where its resistor carries the load's mean current. The sector buffer's vclk is lowered by 31.8 mV at ff, 38.7 mV at tt and 46.1 mV at ss, and the core's vclk by 0.7 to 1.7 mV. Before the step the drift of every filtered rail is then under 0.05 mV a reference period. Every filtered rail is listed once in `FILTERED_RAILS` of `dorac/loop.py` with the supply that feeds it.
