# Step run stopped by its time step at tt

## Seen

In the clean-clone run of `.ci/run` on 4da0e86 the loop bench's step run at tt stopped 213 ns into its ten reference cycles with "Timestep too small", on a body node of a flip-flop in the fb tap (`xdut.xsector.xtap.x5`). The same run on f8382b1, whose pump differed only in the disabled units' cascodes, ran through, and the runs at ss and ff on 4da0e86 ran through. The restart now places the reference by the restart offset, so its edges fall at other instants against the fixed step than before.

## Cause

At N = 16 and 50 steps a grid cycle the 50 ps source edges already span two whole steps, so the bench's repeat with edges stretched to whole steps did not apply and the run failed on its first stop.

## Fix

A lock run that stops with its time step too small, and whose source edges already span whole steps, is repeated once at 60 steps a grid cycle with edges of whole steps (`RETRY_STEPS`). The bench prints the repeat. The loop bench at tt on the commit that adds the repeat is the check (`signoff sim signoff/dorac.toml loop --corner tt`).
