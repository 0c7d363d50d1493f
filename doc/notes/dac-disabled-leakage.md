# Disabled dac leaked into the filter

In the locked pump bench the net pump charge at a fixed fb offset moved by 1.5 fC per reference cycle, about 75 nA, when the disabled dac was replaced by a capacitor on `dacout`.

## Cause

The first string had its only power switch at the bottom, so with `en` low every tap rose to the rail through the top resistor. The off low-threshold tap switches then leaked from the rail into `dacout`, and the wide low-threshold preset switch of the lpf leaked from `dacout` into C1.

## Fix

A regular-threshold pfet_01v8 (W=20, L=0.15, mult 40) now also switches the top of the string, so the whole string floats when the dac is off. Both power switches are regular devices because their leakage sets how hard the floating string can pull on `dacout`. The top resistor is shortened by the switch's 5.5 ohm to keep code 63 at 0.76 of the rail. With `dacout` held at 1.05 V and `en` low the dac draws 0.3 nA at tt.
