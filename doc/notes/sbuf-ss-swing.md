# Swing at the slow corner

## Seen

With a 160 um and 400 um small stage behind 15 ohm, a 200 um and 500 um strong leg, and a 43 ohm vclkf, the ss corner gave a grid swing of 85.9 % at 800 MHz in resonant mode and 87.2 % at 700 MHz in bypass mode. Both are below the 90 % limit. The typical corner passed with 96.9 % and 93.6 %.

## Cause

At ss the MIM capacitors and the poly resistors both sit at their high corner, the transistors are slow at 125 C, and vclk sat 139 mV below the 1.71 V rail, which weakens the pre-drivers further.

## Fix

The small stage was enlarged to 200 um and 500 um behind 12.5 ohm, the strong leg to 260 um and 650 um, and vclkf was lowered to 31 ohm with 1 nF, which keeps its corner near 5 MHz. At ss the swing is now 91.0 % at 800 MHz and 91.1 % in bypass mode. The margin is small, and any further load on the grid must be covered by the same sizes.
