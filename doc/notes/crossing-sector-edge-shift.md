# Sector edge shift at ss and -40 C

## Seen

The sector bench (`make crossings`, schematic) misses both edge shift rows at ss_cold: a 50 mV rail step moves the grid edge 6.72 ps against 5.5 ps and the final pfet gate 2.36 ps against 1.5 ps. At ss_low_rc the figures are 4.28 and 1.41 ps, and at the two ff crossings 3.29 ps or less and 0.94 ps or less, all met. Every other sector row holds at every crossing.

## Cause

Cold ss devices on 1.71 V have the least gate overdrive, so the delay of the level shifter and the stages on vclk changes fastest with vclk, as `sector-cold-slow-edge-shift.md` records for the same figures.

## Fix

Not mended yet. The case stays listed as `sector_cold_edge_shift` in `signoff/pending`.
