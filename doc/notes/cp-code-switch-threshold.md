# Code switches cut the up current in half at ss

After the code switches were moved from the current path to the mirror gates, the up current at code 4 read 21.5 uA at ss (1.71 V, 125 C) while the down current read 40.5 uA. At tt both read 41.6 uA.

## Cause

The gate line of each up leg was connected to `pbias` through an nfet_01v8 with its gate at the rail. With `pbias` near 1.2 V at ss, the body effect raised the threshold above the 0.5 V of gate drive, so the switch was off and the 4-unit leg floated.

## Fix

The up gate lines pass `pbias` through a pfet_01v8_lvt (W=1, L=0.35) driven by the complement of the code bit, and the down gate lines pass `vbn` through an nfet_01v8_lvt. An unselected line is held at its rail by a minimum-size switch. The codes are static, so the switches carry no current.
