# Coil ringing with the switch open

## Seen

In bypass mode at 700 MHz (tt) the midrail end of each coil swung from -0.55 V to 3.5 V, and the midrail was pulled from 0.9 V down to -0.37 V within 20 ns. The grid swing was 81 % of the rail and the sector buffer drew 25 mA. With the switch body tied to the midrail the result was the same, because the drain junction then conducts on every low half cycle.

## Cause

The open switch (5000 um of nfet_01v8_lvt) leaves about 1.5 pF on the coil end. With the 14.6 nH coil this forms a series resonance near 1 GHz hanging from the grid, which the square-wave drive excites. Once the coil end falls below ground, the switch conducts in reverse (gate at 0 V) and discharges the midrail capacitor.

## Fix

A 75 ohm kit resistor (res_high_po, 5.73 um by 4 um, 4 in parallel) is placed across the switch, and the switch body stays on vss. The resistor damps the stub and holds the open coil end and the midrail at the grid's mean level. With it the coil end stays within -0.17 V to 2.0 V, the midrail stays at 0.88 V, the bypass grid swing is 96 % and the bypass current is 24 mA (tt, final buffer sizes). A 50 ohm resistor gives a smaller excursion (0.18 V to 1.6 V) but lets the coils carry more current in bypass mode. When the switch is on (0.7 ohm at tt) the resistor has no effect.
