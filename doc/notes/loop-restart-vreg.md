# vreg moved by the restart before the step

## Seen

The clean-clone sign-off run read `step_vreg_drift_mv` -0.087 mV at tt, 0.044 mV at ss and -0.152 mV at ff, against 0.1 mV. At ff the bench read -0.155 mV, while vreg drifted by only -0.008 mV a reference period over the lead-in run's last period (`signoff sim signoff/dorac.toml loop --corner ff`, extracted ring, the other blocks schematic). In the step run vreg started 0.16 mV below its settled level, overshot it by 0.08 mV at 10 ns and fell back through the window.

## Cause

There were two causes, separated by rerunning the first 24 ns of that step run's deck:

| Restart | vreg's 2.5 ns means over the first 24 ns, about its settled level (mV) | `step_vreg_drift_mv` |
|---|---|---|
| as in the bench | -0.16 to +0.08 | -0.155 |
| vreg and its divider moved by the regulator's gain | 0.00 to +0.06 | -0.109 |
| no frequency correction at all | +0.02 to +0.08 | -0.081 |
| no correction, with the body-node kicks taken off | -0.02 to 0.00 | +0.009 |

The restart moved vctrl, the C1 node and vreg by the same 0.92 mV. The regulator holds vreg at 6/5 of vctrl, so vreg started 0.18 mV low, with its feedback divider where it was.

The `uic` restart also leaves every device body node at 0 V, because `.ic` cannot name a node that a device creates. As the pfets' bodies charge in the first 20 ps, their junctions pull the high-impedance gates of the regulator and the bias cell down. `xreg.pgate` fell by 2.0 mV, `xreg.vpb` by 1.8 mV and `xbias.vp` by 1.0 mV. vreg then rose 0.08 mV above its level over 8 ns and took the rest of the window to return.

## Fix

- vctrl and the C1 node take the correction, and vreg and the regulator's feedback divider take the regulator's gain times it (dvreg/dvctrl of the ring fit).
- A probe restart from the corrected point reads each regulator and bias node and vctrl 20 ps in, and every restart starts those nodes lower by their kick, so that they sit at their lead-in levels once the bodies have charged. A node that moves by more than 10 mV in the probe would be switching and is left alone. The pump's nodes are left as they are, because taking their kicks off moved the pump's current by 0.4 % and left vreg as it was.

The restart point, the reference and the arm are where they were, so the step that the model comparison uses is unchanged. After the fix the bench reads `step_vreg_drift_mv` 0.011, 0.085 and -0.028 mV and `ripple_vreg_drift_mv` 0.023, 0.006 and 0.018 mV at tt, ss and ff, and `model_error_pct` 12.2, 10.5 and 10.9 % (`signoff sim signoff/dorac.toml loop --corner X`, extracted ring).

The regulator's gain is the ring fit's slope of vreg against vctrl, 1.167 at tt and ff but 1.065 at ss, where the divider holds vreg at 1.2 times its feedback node. At ss the 2.0 mV correction therefore starts vreg about 0.1 mV below the level it settles at, and vreg rises through the step run's window (0.085 mV a reference period). Rerunning the first 24 ns of that ss step deck with vreg and its divider moved by the divider's ratio of 1.2 instead, vreg settled within 5 ns from 0.16 mV above its level and read -0.010 mV a reference period in the window. Taking the gain from the divider's own ratio in the lead-in run's state is the next step, with the bench rerun at every corner.
