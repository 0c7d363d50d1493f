# Loop bench after the ring and regulator re-plan

## Seen

After the re-planned band bank and the regulator with vreg at 1.2 vctrl were merged, the loop bench at tt stopped in its block measurements, before any loop run, with `vreg did not return after the step: 1.2121 V, then 1.2641 V` (`signoff sim signoff/dorac.toml loop --corner tt`).

## Cause

The block measurements are the model bench's own (`characterise.parameters`). Its regulator run steps vctrl up by 10 mV and back, and reads the follower gain and time constant from both edges. After the step back vreg stood 52 mV above its level before the step, where the 10 mV step itself moves it by 12 mV, so the check on the return fails. The cause inside the regulator is not found yet.

## Fix

None in the loop bench. The model bench's repaired regulator measurement was merged, and the block measurements then passed at tt and ss (`signoff sim signoff/dorac.toml loop --corner tt` and `--corner ss`).
