# Grid resonance search stopped on a shallow extremum

## Seen

The first `sector_resonance` bench ran at tt and ff but stopped at ss with "the resonance's half-power point lies outside the sweep" (`signoff sim signoff/sweeps/modes.toml sector_resonance --corner ss`, schematic). The error came from the run with the coil switches open.

## Cause

With the switches open the grid impedance at ss has a dip of 12.43 Ohm at 711 MHz and a peak of 12.90 Ohm at 916 MHz, under 4 % apart, where the damped coil stubs meet the grid capacitance. The search took every local extremum of the impedance as a resonance and walked outward to its half-power points. For either bump the impedance turns back long before it changes by a factor of the square root of 2, so the walk ran to the end of the sweep.

## Fix

An extremum counts as a resonance only when the impedance reaches the half-power level on both sides before it turns back. A shallower one is left out, and the open-switch figures report the number of resonances (none at any corner) together with the grid capacitance and parallel resistance at 400 and 550 MHz. The closed-switch figures still require exactly one dip between 60 and 300 MHz and one peak between 300 MHz and 1.2 GHz, so a resonance that loses its half-power width fails the run. The test `test_shallow_bump_is_no_resonance` holds a 2 % bump at 700 MHz.
