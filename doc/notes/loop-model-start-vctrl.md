# Loop bench: model comparison started inside the first pump pulse

## Seen

The first loop bench runs that reached their 100 reference cycles (R-2R DAC, `signoff sim signoff/dorac.toml loop`, schematic) printed `model_error_pct` of 140 at tt and 105 at ss, although the transistor phase error fell smoothly from 1.94 ns in both.

## Cause

The model was started from vctrl read at the moment the DAC is switched off, 80 ns into the run. The first reference edge comes 2 ns before that, so the sample fell inside the first UP pulse, which lifts vctrl by Icp R (about 0.12 V at tt) while it lasts. At ss the model started from 1.063 V where the filter held 1.047 V, and so began about 1 % fast.

## Fix

The model now starts from vctrl 1 ns before the first reference edge, while the pump is still idle. On the same two transient runs the largest model-minus-transistor difference is 23 % of the starting error at tt (at reference cycle 3) and 9.7 % at ss. At tt the transistor loop loses 15 ps in its first cycle where the model gains about 250 ps: a 6 mV error in the model's tuning curve at the preset point is worth 10 MHz of grid frequency, or 250 ps of phase a reference cycle.

The row `model_agreement` asks for the response to a phase step of the reference on a locked loop. The bench still compares on the response to the starting phase error from preset codes, where the preset's frequency error adds to the step, and the row stays on the pending list until a step on the locked loop is run.
