# Whole loop at tt: 60 reference cycles too short to settle

## Seen

The first transistor loop that locked (band 3, DAC code 32, pump code 2, from a 2 ns phase error; `.venv/bin/python dev/loop_dev.py FOLDER 3 32 2`, schematic) settled at 799.03 MHz with vctrl at 1.0635 V. The phase error fell from 1944 ps to 32 ps in four reference cycles, swung to -1259 ps at cycle 14 and then decayed by about 5.5 % a cycle, to -116 ps at cycle 60. The largest error over the last 40 of 60 cycles was 1062 ps.

## Cause

The DAC step is 9.7 mV, or about 16 MHz of grid frequency at 1.7 GHz per volt, so a preset can start up to 1 % off frequency. Code 32 preset 1.0700 V against the 1.0635 V at lock, 11 MHz fast. The integrator removes that error through the filter zero, whose tail has a time constant near 360 ns (18 reference cycles), and the phase gathered before it is removed dominates the 2 ns starting error.

## Fix

The loop model, with parameters from the same blocks at tt, gives -1291 ps at cycle 10 and a largest error of 989 ps over the last 40 of 60 cycles for code 32, close to the transistor run. For code 31, which calibration chooses at tt, it gives 89 ps over the last 40 of 60 cycles and 11 ps over the last 40 of 100. The loop bench now runs 100 reference cycles after the first reference edge, so that the tail has decayed well below 100 ps before the last 40 cycles begin.
