# Edge shift at ss and -40 C

## Seen

At the ss corner run at -40 C (`signoff sim signoff/dorac.toml sector --corner ss --at temp=-40`, schematic) the bench is settled before the step (0.003 ps/ns of drift), but the rail step moves the grid edge by 6.72 ps against 5.5 ps, and the final pfet gate by 2.36 ps against 1.5 ps. At ss and 125 C the same figures are 4.77 ps and 1.18 ps.

## Cause

Cold slow devices on 1.71 V have the least gate overdrive, so the delay of the level shifter and the eight stages on vclk changes fastest with vclk. The final stage's share (about 4.4 ps) is also above its 4 ps there, so a larger filter alone would not bring the whole path inside 5.5 ps.

## Status

Not mended. The shift at the pre-drivers scales with the inverse of the filter capacitance, so about 6 nF would bring it under 1.5 ps at this crossing, at about 0.7 mm2 of gate capacitance. Removing the level shifter's NAND and inverter from vclk, or moving the sector buffer's gating behind its first stage, would shorten the chain instead. The crossing stays listed until one of these is made.
