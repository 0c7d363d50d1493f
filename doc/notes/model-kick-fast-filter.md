# Model: the switch-kick integration stopped before a fast filter had settled

## Seen

In the clean-clone run of `.ci/run` on eaac802 the planted fault `filter_resistor` (R1's W and L exchanged, about 55 Ohm) did not fail `bandwidth_low`: the model bench exited at tt, ss and ff with "the switch's charge has not spread within 400 time constants", so the row had no value.

## Cause

`switch_kick` stepped the filter and regulator in a twentieth of the faster of the two time constants and gave up after 400 of that faster one. With R at 55 Ohm the filter's time constant (R C1 C2 / (C1 + C2), about 0.11 ns at tt) is some sixty times below the regulator's (6.7 ns), so 400 filter time constants are only about 6.5 regulator time constants, short of the 1e-7 settle criterion on vreg.

## Fix

The steps still resolve the faster time constant, and the count now runs 400 of the slower one, which is what the settling waits for. A model test puts R at 55 Ohm against the area law. With the fault the model bench at tt now runs to its figures and misses `bandwidth_low` (1.37 MHz against 1.5, `signoff sim signoff/dorac.toml model --corner tt` on a copy of eaac802 with the fault's patch and this change); for the design the step is unchanged and the integration ends at the same settle step, so its figures do not move.
