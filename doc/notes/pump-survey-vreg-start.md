# Pump bench: ring survey read before vreg had settled

## Seen

In a clean-clone sign-off run (`signoff run signoff/dorac.toml`, schematic) the pump bench exited at tt, mismatch sample 9, with "band 0 frequency does not rise with vctrl": the survey read the fastest band at 1294 MHz with vctrl at 1.025 V and at 1167 MHz at 1.075 V. The row `spur` gave no value for that sample, and the run failed.

## Cause

The survey's ring runs had no initial condition on vreg. The ring is disabled at the operating point, so nothing loads the regulator there, and in that sample the operating point put vreg at 1.62 V, 0.6 V above vctrl. Once the ring started, only its own current discharged the 300 pF on vreg, because the pass device can only pull vreg up: vreg was still 1.20 V when band 0 was read at the lower level and reached 1.08 V only 220 ns into the run. Every band of that sample was read on a falling vreg, not only band 0. The model bench's tuning runs already start vreg 20 mV below vctrl for this reason.

## Fix

The pump bench's ring runs now start vreg 20 mV below their first vctrl level, as the model bench does.

With the ring disabled, nothing holds the regulator's output at vctrl (1.62 V in that sample), so at a wake the ring would start fast until its own load pulls vreg down. That is a property of the regulator, not only of the bench, and it is not yet covered: the wake is not simulated on transistors, since the control logic is not built. It stands in `signoff/pending` as `reg_idle_output`.
