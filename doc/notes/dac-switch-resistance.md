# Dac output switches too slow for the filter

The dac must bring C1 and C2 (about 117 pF through the lpf switches) to within 1 mV of a new level in 0.3 us. The test steps the filter from the code 0 level to code 63 with preset high, which is the largest step the dac can ask for.

| build | settling at tt, 1.71 V | settling at ss, 1.71 V, 125 C |
|---|---|---|
| 800 ohm string, regular 20/40 um switches | not reached | not run |
| 800 ohm string, low-threshold switches, column 60/120, row and lpf 100/200 | 228 ns | 266 ns |
| 640 ohm string, low-threshold switches, column 90/180, row and lpf 150/300 | 184 ns | 215 ns |

## Cause

A transmission gate of regular devices has a dead zone near mid-rail, where body effect starves the NMOS and the PMOS threshold is near 1 V. A 20/40 um gate reached 816 ohm at 0.9 V with a 1.71 V supply, and the dac output spends the whole window between 0.72 and 1.44 V. The string adds up to a quarter of its own resistance at a middle tap.

## Fix

All output switches are nfet_01v8_lvt (L=0.15) with pfet_01v8_lvt (L=0.35), and a 20/40 um gate of these reads at most 217 ohm. The string is 640 ohm of res_generic_po and the two levels of the tap tree and the lpf switch on C1 were widened. The string draws 2.8 mA while `en` is high, which is 5 mW only during preset.

The final build settles as follows for the same step, at the signed-off corners.

| corner | settling to 1 mV | string current |
|---|---|---|
| tt, 1.80 V, 27 C | 190 ns | 2.8 mA |
| ss, 1.71 V, 125 C, high R and C | 268 ns | 2.1 mA |
| ff, 1.89 V, -40 C, low R and C | 136 ns | 3.6 mA |
