# Ring: the extracted ring a quarter slower than its schematic

## Seen

The first extraction of the drawn ring (Magic, capacitance only, 408 fF of wiring in all) ran at 0.75 of the schematic in its fastest band. The ring bench of `signoff/dorac.toml` gave 996.6 MHz at tt and 784.6 MHz at ss for band 0 at vctrl 1.30 V (schematic 1325.8 and 1040.7 MHz), so no band reached 800 MHz at ss and the bench stopped there. The ring alone at the top of vreg's window gave 1002.8 MHz at tt and 784.0 MHz at ss (`signoff sim signoff/ring.toml ring`).

## Cause

The same extracted netlist with its wiring capacitors removed ran at 1342 MHz at tt, so the devices agree with the schematic and the wiring alone costs the quarter. The load nodes n1 to n3 carry 18 to 25 fF of wiring (a third to the rails, the rest to the switch nodes and the next stage's output), against an estimated 55 fF of gate and junction load in the schematic (from the device sizes, not simulated). Most of the stage delay is the series resistor charging that node, so the frequency falls almost in proportion.

## Fix

The series resistors were shortened from 2 to 1.2 um in the schematic and the layout together (about 1.4 to 1 kOhm). With the length changed in the first extracted netlist alone, the ring alone at ss reached 856, 907 and 945 MHz for 1.5, 1.2 and 1.0 um, and the normalised gain of band 0 near 800 MHz at tt went from 1.29 per volt (2 um) to 1.33 (1.5 um) and 1.38 (1.0 um), within 1.5. The longest length that leaves about 10 % over 800 MHz at ss was taken, because a shorter resistor also narrows the band steps.
