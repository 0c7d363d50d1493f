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

The steering switches' charge at zero offset, as in the note "Static phase offset of the pump and PFD". Its sign follows temperature. It is about -2 fC at -40 C at either process, and +0.5 fC (ss) to +2.2 fC (ff) at 125 C. The leakage at ff_hot_low carries 0.23 fC in a reference cycle, about a tenth of the switches' charge there.

## Attempts

Each attempt was judged on the pump bench's lock runs at -10, 0 and +10 ps alone (code 4, vctrl 1.05 V), at the two crossings that bound the spread. With the present switches these runs give -1.95 fC (+57.9 ps) at ss_cold, +2.20 fC (-46.0 ps) at ff_hot_low and -0.54 fC (+8.0 ps) at tt. Every switch below is a transmission gate of an lvt NMOS (L 0.15 um) and an lvt PMOS (L 0.35 um) on each side of its current source.

| Change | ss_cold (fC, ps) | ff_hot_low (fC, ps) |
|---|---|---|
| 100 fF added on `ndn` | -1.05, +36.0 | +4.26, -86.1 |
| 100 fF added on `nup` | -2.47, +73.5 | +2.14, -44.2 |
| DN switch NMOS 6 to 4 um | -1.87, +60.0 | +2.41, -50.8 |
| UP switch NMOS 6 to 3 um | -1.64, +45.7 | +3.04, -63.9 |
| UP switch PMOS 12 to 16 um | -1.59, +47.6 | +3.63, -74.2 |
| DN switch PMOS 12 to 8 um | -1.22, +49.4 | +2.07, -40.0 |
| DN switch PMOS 12 to 4 um | -0.56, +18.1 | +2.25, -37.9 |
| UP PMOS 8 um, DN PMOS 4 um | -0.86, +22.4 | +0.79, -15.1 |
| UP PMOS 8 um, DN PMOS 2 um | -1.07, +26.9 | +1.06, -17.9 |
| UP PMOS 6 um, DN PMOS 3 um | -1.12, +28.2 | +0.09, -4.5 |
| UP PMOS 6 um, DN PMOS 2 um | -1.27, +31.9 | +0.22, -6.2 |

The DN switch's PMOS moves the cold charge and leaves the hot charge alone, down to 4 um, and below that it no longer helps. The UP switch's PMOS moves the hot charge about five times as much as the cold one. Capacitance on either switch node moves the hot charge more than the cold one, in the wrong ratio. No pair of these levers reaches both crossings: the best pair (UP PMOS 6 um, DN PMOS 3 um) holds ff_hot_low to -4.5 ps and leaves ss_cold at +28.2 ps. A narrower PMOS also leaves the switch less conductance near the top of the vctrl window, where the NMOS conducts least, so the compliance and spur rows would have to be run again. None of these was taken into the pump.

## Status

Not mended. The switches are unchanged, and the crossings stay listed as `crossing_static_offset` in `signoff/pending`. A lever that acts on the cold charge alone is still missing. The next step is dummy switches driven in antiphase on each side, sized so that each switch's channel charge is taken back at both temperatures, as in the note "Static phase offset of the pump and PFD".
