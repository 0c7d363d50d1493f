# Step run stopped by its time step at tt

## Seen

In the clean-clone run of `.ci/run` on 4da0e86 the loop bench's step run at tt stopped at 213.328 ns, its last instant, with "Timestep too small" (on a body node of a flip-flop in the fb tap). The runs at ss and ff ran through. The restart now places the reference by the restart offset, and the step run stops 9.5 reference periods after its first reference edge, which is exactly where the reference source's falling edge starts.

## Tried

The run repeated at 60 steps a grid cycle with edges of whole steps stopped at the same instant (`signoff sim signoff/dorac.toml loop --corner tt` on the commit with the repeat), so the repeat was taken out.

## Fix

The step run stops 250 ps after that edge (`STOP_CLEARANCE_S`). The same deck with only its stop moved ran through at tt (ngspice on the failing run's own deck, 185 s of transient). The whole loop bench was not run again on this change before the end of the run that found it.
