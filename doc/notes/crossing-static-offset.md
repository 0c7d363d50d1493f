# Static offset at the crossings

## Seen

The pump bench (`make crossings`, schematic pump, PFD and filter at pump code 4 and vctrl 1.05 V) misses the static offset row at three of the four crossings.

| Crossing | Charge at 0 ps (fC) | Leakage into vctrl (nA) | Static offset (ps) |
|---|---|---|---|
| ss_cold | -1.90 | -0.02 | +50.7 |
| ff_hot_low | +2.23 | +11.6 | -54.7 |
| ss_low_rc | +0.51 | -3.5 | -7.7 |
| ff_high_rc | -2.14 | -0.02 | +29.8 |

The limit is 10 ps either way. At the signed corners the offset is +7.8 ps (tt), -13.0 ps (ss) and +25.6 ps (ff).

## Cause

The steering switches' charge at zero offset, as in `cp-static-offset.md`. Its sign follows temperature. It is about -2 fC at -40 C at either process, and +0.5 fC (ss) to +2.2 fC (ff) at 125 C. The leakage at ff_hot_low carries 0.23 fC in a reference cycle, about a tenth of the switches' charge there.

## Fix

Not mended yet. The switches must be balanced at -40 C and at 125 C with 1.71 V. The crossings are listed as `crossing_static_offset` in `signoff/pending`.
