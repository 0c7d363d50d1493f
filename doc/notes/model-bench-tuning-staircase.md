# Ring tuning read before vreg had settled

The loop model takes its tuning table from the regulated ring, tabulated against vctrl for all 8 bands over 6 points from 0.80 to 1.30 V. The first table was read with the ring bench's staircase (`ring.tuning`), which starts every band with vreg at the rail and steps vctrl upward, 60 ns per level at a 10 ps step. At tt it was not monotonic and it cost 867 s of ngspice CPU, well over the bench's budget of about 6 minutes for one corner.

| vctrl (V) | 0.80 | 0.90 | 1.00 | 1.10 | 1.20 | 1.30 |
|---|---|---|---|---|---|---|
| band 3, ring bench staircase (MHz) | 1247 | 965 | 773 | 869 | 1042 | 1214 |
| band 3, rising staircase from a preset vreg (MHz) | 388 | 542 | 702 | 871 | 1043 | 1213 |

The regulator attempt `ring.regulator` failed in the same run ("vreg step response has no 10 % or 90 % crossing").

## Cause

The regulator pass device is a PMOS, so vreg is pulled up quickly but only the ring current discharges the 300 pF on vreg. From the rail, vreg was still at 1.28 V after 115 ns and at 1.04 V after 240 ns, so every level below about 1.1 V was read at a vreg well above its final value. The regulator step at 150 ns was taken while vreg was still falling, so its 10 % and 90 % points were never crossed.

## Fix

The model bench runs its own staircase on the ring bench's chain (`ring.chain`, same bias, level shifter, loads and wire loads) and reads it with `ring.read_points`. vreg is set by `.ic` to 20 mV under the first level, and vctrl only rises, so each 0.1 V step settles within about 15 ns. Each level is held 20 ns before a 10 ns read, and the maximum step is 20 ps (a fiftieth of a 1 GHz period). The regulator time constant comes from 10 mV steps up and down at 1.05 V from the same preset, and the slower of the two is used (3.1 ns up, 4.0 ns down at tt). With these decks the whole model bench took 240 s of ngspice CPU at tt.
