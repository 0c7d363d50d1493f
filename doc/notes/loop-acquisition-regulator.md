# Regulator and ring after the first pump pulses

## Seen

An UP pulse of 2 ns at tt lifts vctrl by about 43 mV for some 8 ns, and a regulator that slews on such a step (note "Regulator: vreg slews on large vctrl steps") would pass less of the pulse to the ring than the model's first-order lag at the loop-gain crossover.

## Measured

In the whole transistor loop at tt (`make loop-whole` on 162856d) the mean of vreg over each reference cycle lies within 0.1 mV of the model's lag applied to the run's own vctrl in every one of the first 25 cycles, and vreg over vctrl holds 1.2075 from cycle 3 to cycle 51 at ss.

A deck of the ring bench's chain (bias, regulator, ring and level shifter) with vctrl on an ideal filter of the measured R, C1 and C2 was kicked with an ideal current pulse of the pump's size and compared with a control run with no kick (`signoff sim signoff/sweeps/loop_whole.toml acquisition --corner tt` on e7d72f0, and at ss on acf5a21). Area is vreg's excess over the control until the last ring edge, against the model's lag.

| Pulse | vctrl peak (mV) | vreg peak (mV) | model vreg peak (mV) | area ratio | ring shift (ps) | model shift (ps) |
|---|---|---|---|---|---|---|
| UP, 0.75 ns | 16.0 | 10.4 | 8.0 | 1.034 | 219 | 216 |
| UP, 1.25 ns | 25.5 | 16.9 | 13.1 | 1.040 | 361 | 354 |
| UP, 2.25 ns | 42.7 | 29.3 | 23.2 | 1.042 | 642 | 630 |
| DN, 1.25 ns | 25.7 | 16.2 | 13.1 | 0.946 | -335 | -356 |
| DN, 2.25 ns | 43.3 | 24.9 | 23.3 | 0.851 | -537 | -634 |

At ss (same bench, pump code 7, 53 uA) the regulator is a little weaker on the longest pulses.

| Pulse at ss | vreg peak (mV) | model vreg peak (mV) | area ratio | ring shift (ps) | model shift (ps) |
|---|---|---|---|---|---|
| UP, 0.8 ns | 11.9 | 9.9 | 1.008 | 210 | 216 |
| UP, 1.3 ns | 18.0 | 15.5 | 0.992 | 324 | 338 |
| UP, 2.3 ns | 28.9 | 26.6 | 0.954 | 534 | 583 |
| DN, 1.3 ns | 19.7 | 15.6 | 0.998 | -333 | -341 |
| DN, 2.3 ns | 30.3 | 26.8 | 0.915 | -525 | -585 |

At ff (pump code 4, vctrl 1.064 V) the ring's shift against the model's is +1 %, -1 % and -7 % for UP pulses of 0.7, 1.2 and 2.2 ns and -11 % and -22 % for DN pulses of 1.2 and 2.2 ns (`signoff sim signoff/sweeps/loop_whole.toml acquisition --corner ff` on 59f4a53).

## Conclusion

vreg follows faster than the lag at its crossover (higher peaks) and passes the UP pulses within 2 % of the model. Only the regulator pulls vreg up, and the ring alone pulls it down, so a DN pulse of 2 ns reaches the ring 15 % short. In an acquisition from +1.94 ns the DN pulses stay under 1 ns at tt, where the shortfall is 6 %, so the regulator is not the cause of the slow acquisition and the model keeps its linear lag. At ss the first UP pulse of 2.2 ns reaches the ring about 8 % short and at ff 7 %, which is part of what remains between the model and the transistors there (cycles 77 against 85 at ss, 37 against 40 at ff). A regulator whose sinking matched its sourcing would remove the DN shortfall, which at ff reaches 11 % on a pulse of 1.2 ns.
