# Loop bench at ff stops at the start of its lead-in run

## Seen

With both rail filters in the core, and the lock start still solved at 27 C, the loop bench at ff stopped in its lead-in run 0.16 ns after the `uic` start with `Timestep too small ... trouble with node "ref"` (`signoff sim signoff/dorac.toml loop --corner ff`, extracted ring, the other blocks schematic). The block measurements and the 27 C solution before it completed, and the model bench at ff passed every row it passed before (`signoff sim signoff/dorac.toml model --corner ff`). The same bench passed at tt and ss.

The first nanosecond of the lead-in run was rerun by hand from the bench's own deck with one change each:

| Change | First nanosecond |
|---|---|
| none | stops at 0.166 ns |
| `vdivf` and `vcpf` capacitors as ideal capacitors | stops at 0.163 ns |
| no `.ic` on the filter capacitors | stops at 0.166 ns |
| `reltol=1e-3` | stops at 0.166 ns |
| PFD on the raw `vdd_div`, dividers and tap still on `vdiv` | completes |
| `vdivf` replaced by a short | completes |
| PFD on `vcp` | completes |

## Cause

Not found exactly. The stop needs the PFD and the dividers on the same filtered rail, and does not depend on the capacitor's model, so it is taken to be the time-step control meeting the start from the 27 C solution, whose device body nodes begin at 0 V, at the PFD's reference input.

## Fix

No change to the filters. The lock start is now solved at the corner's own temperature, seeded by the 27 C solution (`loop-corner-start.md`), and with that start the lead-in run at ff runs through with both filters in place (`signoff sim signoff/dorac.toml loop --corner ff`).
