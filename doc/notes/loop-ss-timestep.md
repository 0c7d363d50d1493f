# Whole loop at ss: time step collapsed in a PFD flip-flop

## Seen

The loop bench at ss (`signoff run signoff/dorac.toml`, 100 reference cycles) stopped at 388 ns, 170 ns after the first reference edge, with "Timestep too small; trouble with node xdut.xcore.xpfd.x10.a_1059_315#", an internal node of a kit flip-flop in the PFD. The same deck ran through at tt. The pump and dividers benches met the same message in their own decks at ss and avoided it by moving the stop time or by tying static kit inputs to a rail.

## Cause

Not found yet. The node is inside a kit cell, whose SPICE has no junction areas, so some of its internal nodes carry very little capacitance. With the trapezoidal method such a node can ring numerically when its flip-flop switches during a large step.

## Fix

None yet. The row `lock` stays on the pending list for ss.

With the R-2R DAC in place of the string DAC and nothing else changed, the loop bench at ss ran its 100 reference cycles through (`signoff sim signoff/dorac.toml loop --corner ss`, 2892 s of CPU) and the message was not met again. Whether the string DAC's idle nodes set the time step that made the flip-flop node fail was not shown.
