# Loop parameters not regenerated after the regulator and ring change

`make logic-params` after the regulator and ring schematics changed stopped at tt, because the model bench exited with "vreg did not return after the step: 1.2121 V, then 1.2641 V" in its regulator step. No parameter file was written, so `tests/cases/loop_parameters_{tt,ss,ff}.json` stay as the model bench measured them on the design before that change. The logic bench passes on those. The files must be regenerated once the model bench runs on the new regulator.
