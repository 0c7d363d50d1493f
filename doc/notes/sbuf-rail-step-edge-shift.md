# Grid edge shift under a rail step

## Seen

With a plain CMOS small stage (80 um nfet, 200 um pfet, no resistor) the grid's rising crossings of half the rail moved by 4.9 ps within 6.25 ns of a 50 mV rail step at 800 MHz (tt, sector buffer input driven directly). The budget is 4 ps for the final stage and 1.5 ps for the level shifter and pre-drivers.

## Cause

The pfet gate swings to ground, so its drive follows the raw rail. The nfet gate only reaches the filtered vclk. After the step the pull-up gains strength against the pull-down, and the grid's mean (held through the coils by the midrail capacitor) moves by more than the 25 mV shift of the threshold.

## Fix

A kit resistor (res_high_po, 15 ohm as first tried, 12.5 ohm now) sets most of the small stage's output resistance, and its transistors were enlarged (now 200 um and 500 um) to keep the 800 MHz swing at ss. With 15 ohm the same test gave 3.5 ps.

## Second attempt

In the sector bench, with the level shifter in the path, the shift was 6.0 ps at tt and 7.6 ps at ss, of which 3.4 ps (3.9 ps at ss) was already present at the final pfet gate against its 1.5 ps. The level shifter and pre-drivers run from vclk, which rose by about 9 mV in 6.25 ns after the step with the 5 MHz filter, and that alone moved their delay by 2 to 3 ps.

Raising the filter resistor would lower the corner but not the loaded level. The strong leg's pre-drivers draw 3.6 to 4.1 mA, so 155 ohm would leave vclk near 1.16 V at ss, and the strong leg's pfet, whose gate only rises to vclk, would then carry about 1.3 mA in its off phase. The resistor therefore stays at 31 ohm and the filter capacitance was raised from 1 nF to 3.5 nF (nfet gate, L 2 um, W 10 um, 22000 devices), which puts the corner at 1.5 MHz (1.26 MHz at ss). vclk now rises by 2 to 3 mV in the 6.25 ns after the step.

With the bench settled before the step (see the note on sector bench settling), the pre-driver part is 1.04 ps at tt and 1.18 ps at ss, and the whole path 3.53 ps and 4.77 ps (sector bench, schematic).
