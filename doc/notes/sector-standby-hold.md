# Grid hold in standby

## Seen

With `en` low the grid rested at the midrail (0.90 V at tt) and the four local buffers drew 87 uA of crossover current. The fb tap, a clkbuf_2 on the grid, would have sat at its threshold too. The first grid hold, an ebufn_1 with its input tied low, left the grid at 0.47 V 40 ns after `coil_on` fell (sector bench, tt, schematic).

## Cause

The hold is enabled by an or2 of `en` and `coil_on`, so it starts only when `coil_on` has fallen through the or2 threshold. The bench drives `coil_on` through a kit buf_2 into both switch gates (about 15 pF), so that edge takes about 25 ns, and an ebufn_1 sinks only about 0.15 mA from 10.7 pF of grid.

## Fix

The hold is an ebufn_8. The grid now falls below a tenth of the rail 11 ns after `coil_on` crosses half the rail (tt). While the switch gate is still falling, the switch can conduct from the midrail into the falling grid, but only the hold current flows that way, so the largest coil current after the switches open is 0.23 mA at tt. The fb tap is an and2_2 with `en` on its second input, so it is held low from the stop onwards and made no edge in the standby run.
