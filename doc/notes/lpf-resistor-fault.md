# Filter resistor fault: which row catches it

## Seen

The planted fault `tests/faults/filter_resistor.patch` exchanges the width and length of the filter resistor, so R1 becomes 16.14 µm wide and 1.41 µm long, about 55 Ω in place of 4.0 kΩ. On a patched copy, `signoff sim signoff/dorac.toml model --corner tt` chose pump code 15 (127 µA) for every N. The crossover stayed between 1.69 MHz (N = 16) and 2.03 MHz (N = 8), inside the 1.5 to 3 MHz window, while the phase margin fell to between −6.6° and −5.5°. The bench then stopped, because the relock simulation did not settle for any N.

## Cause

With 55 Ω the zero lies near 25 MHz, so below it the filter is the 117 pF of C1 and C2 alone. The crossover is then set by the capacitance, the pump current and the ring gain, and at the highest pump code it lands inside the window whatever the resistor. No width of a 4 kΩ res_high_po resistor is wider than it is long, so an exchange always lowers R, by a factor of 23 at 0.35 µm up to 121 at 5.73 µm.

## Status

The fault's entry names the row that the exchange moves, `phase_margin`. The model bench exits on the failed relock before any row is judged, which signoff does not count as a catch, so the fault stays pending until the model bench prints its rows for a loop that does not relock.

## Model bench exit under the fault

In the clean-clone CI run the fault's model bench printed phase margins of -6.9 to -8.4 degrees at tt and ss but then exited on the stale-code relock ("no relock woken cold with the stale DAC code 39"), so signoff counted a crash and no catch. A wake that never relocks now prints the simulated span of 400 reference cycles as a lower bound for `relock_stale_us`, as the relock row already did, and the bench exits normally. This was checked by the pytest cases only; the fault itself was not rerun after the change.

## With the calibrated crossover at 1.9 MHz

After the calibrated crossover target was lowered to 1.9 MHz and the stale-code wake stopped ending the bench, the patched copy ran the model bench to its end at tt (`signoff sim signoff/dorac.toml model --corner tt`, schematic). The highest pump code can no longer lift the crossover into the window, so the bandwidth row now moves: `bandwidth_low` read 1.385 MHz at N = 16 and at most 1.499 MHz at N = 8 against 1.5 MHz, while the phase margin fell to between -7.1 and -6.6 deg and the relock rows printed their 400-cycle lower bound of 8 us. The fault's entry now names `bandwidth_low`. The patched copy was run at tt only outside sign-off. In the clean-clone CI run on 5144b01 the fault was caught with `bandwidth_low` at 1.07 MHz at ss.
