# Replica buffer could not carry the steered current

The first replica buffer was a five-transistor amplifier with a 10 uA tail from `ibias`. With the up current steered to vctrl and the down current steered to the replica node, `vrep` fell to 0.03 V while vctrl was held at 1.05 V.

## Cause

When only one pulse is active, the other current flows into the replica node, and the buffer must source or sink it. A five-transistor amplifier delivers at most its tail current, and 10 uA is less than the 45 uA pump current at code 4.

## Fix

The buffer tail is a copy of the sink array with units 1.25 times as wide, switched by the same code lines, so the tail follows the pump current at every code. The input pair is nfet_01v8_lvt (W=16, L=0.5) to keep the tail in saturation at vctrl 0.80 V. With the whole down current steered to the replica at code 4, `vrep` now sits 0.11 V below vctrl at 1.71 V. In lock both currents reach the replica node together for all but a few hundred picoseconds per cycle, and the 1 pF on `vrep` holds it through the pulses.
