# Coil loss in bypass mode

## Seen

With the 75 ohm damping resistor across each open switch, the coil branches took 14.6 mW from the grid in bypass mode at 700 MHz and 16.5 mW at 500 MHz (tt, sector bench, schematic). The sector buffer drew 23.9 mA and 21.4 mA there. With the coil branches removed from a copy of the netlist it drew 17.5 mA and 13.7 mA, so the coils added 6.4 mA and 7.7 mA to the bypass current and flattered the current ratio.

## Cause

The resistor holds the coil end near the midrail, so the whole grid swing lies across the coil and the resistor in series. Below the coil end's own resonance the resistor carries most of that current.

## Fix

The resistor now sits across the coil, in series with a pass gate (nfet 24 um, pfet 48 um, about 12 ohm) that conducts only while `coil_on` is low. The coil end then follows the grid in bypass mode and the resistor carries only the stub's own current. In resonant mode the pass gate is off and the coil is undamped as before. At 500 MHz the coil branches take 4.4 mW and the buffer draws 18.2 mA (tt).

## Still open

The open switch leaves 2.1 to 3.0 pF on the coil end (ac run on coilsw alone), so the coil and its end form a stub near 850 MHz. Below it the coil end follows the grid, and charging that capacitance accounts for most of the 4.5 mA still above a grid without coils at 500 MHz. At 700 MHz the stub is close to resonance and the coil end overshoots the rails, so the bypass current there rose to 28.6 mA and the ratio at 700 MHz fell from 35.0 to 29.9 % (tt). Variants run at tt, as bypass current at 700 and 500 MHz:

| damping | 700 MHz (mA) | 500 MHz (mA) |
|---|---|---|
| 75 ohm from coil end to midrail (before) | 23.9 | 21.4 |
| 75 ohm across the coil (now) | 28.6 | 18.2 |
| 150 ohm across the coil | 27.5 | 18.1 |
| 300 ohm across the coil | 28.2 | 17.9 |
| both 75 ohm resistors | 23.3 | 21.4 |
| 1.5 ohm across the coil, pass gate three times larger | 25.7 | 19.9 |
| no coil branches | 17.5 | 13.7 |

No arrangement of the damping removes the switch capacitance. Bypass mode runs from 400 to 550 MHz, where the present arrangement draws the least, so it is kept. A smaller switch would raise the stub but lower the tank's Q in resonant mode, where the ss swing at 800 MHz has under 1 % of margin.
