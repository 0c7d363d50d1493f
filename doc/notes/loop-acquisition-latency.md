# Loop latency at large phase errors

## Seen

The whole transistor loop's first cycles after the presets carry errors of 1 to 2 ns and a grid running 2 % fast, where the model's loop latency (2.25 ns at tt) is measured in lock.

## Measured

From the same first error of 1944 ps (`make loop-whole` on 162856d at tt), the transistors' phase error in cycles 1 to 4 is 1467, 959, 524 and 171 ps. The model with the measured latency gave 1445, 896, 443 and 98 ps, ahead of the transistors by up to 81 ps. With the pump's long pulses and the dac's bleed added (model parameters from `signoff sim signoff/dorac.toml model --corner tt` on f04ebb1) it gives 1496, 999, 567 and 214 ps, now behind by 29 to 43 ps, the small excess that the regulator passes on UP pulses (note "Regulator and ring after the first pump pulses"). A latency that moved with the error or the frequency would show in exactly these cycles, on the same side in both comparisons.

## Conclusion

The latency does not change at large errors by an amount that the acquisition shows, and the model keeps the latency measured in lock.
