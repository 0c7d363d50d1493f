# Divider rail filter above the supply with bypass

## Seen

The dividers bench's count deck, with each divider pair behind its own `vdivf`, read the filtered rail at 1.766 V on average over its last 33 ns at ss, 56 mV above the 1.71 V supply (`signoff sim signoff/dorac.toml dividers --corner ss --samples 0`, schematic). The same deck without `bypass=1` read 1.690 V, a drop of 19.7 mV, in 22.3 s of CPU against 19.8 s with it.

## Cause

With `bypass=1` ngspice skips the evaluation of a device whose terminal voltages moved little since the last point. The filter's capacitor is a single nfet_01v8 instance with a multiplier of 2500, so the small voltage steps that each divider edge leaves on it were skipped and its charge was not conserved. The filtered rail then drifted upward with every clock cycle, which would also have hidden any slowdown of the dividers on a lower rail.

## Fix

The count and speed decks of the dividers bench run without `bypass` (`BYPASS = False` in `dorac/dividers.py`). The pump and loop decks never used it. Every count stays exact, and the speed margin at ss is unchanged at 267.4 MHz, which is the 1.3 times the ring's fastest frequency that the bench tries.
