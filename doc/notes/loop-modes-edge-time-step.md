# Lock runs over N stop at the end of a source edge

## Seen

The modes bench at tt (`signoff sim signoff/sweeps/modes.toml modes_loop --corner tt --at n=11` and `--at n=13`, transistors with the extracted ring) stopped in ngspice with "Timestep too small" and a step of about 1e-23 s. At N = 11 it stopped in the ripple run's probe at 3.05 ns, the end of the reference source's 50 ps edge from 3.00 ns. At N = 13 it stopped in the ripple run at 2.992 ns, again the end of that edge, with ngspice naming the bias cell's inverted enable. The runs at N = 8, 9, 10, 12, 14, 15 and 16 went through. Moving the N = 11 edge 3 ps later, or to 10 ns, stopped the probe in the same way at the edge's end. At ff (`--at n=8+9`) the probe at N = 9 stopped at 13.05 ns, the end of the source's falling edge, and because the bench exits with an error when any N fails, the run's N = 8 figures were printed but not recorded.

## Cause

These runs take a fixed step of 1/200 of the grid period, 9.09 ps at N = 11 and 7.69 ps at N = 13, so the 50 ps edge spans 5.5 and 6.5 steps. With the edge stretched to a whole number of steps (45.5 ps at N = 11, 53.8 ps at N = 13) both decks ran past it. Why ngspice cannot step over the edge's end was not found. The edge also spans 4.5 steps at N = 9 and 7.5 at N = 15, and those runs went through at tt and ss.

## Fix

`run_lock` repeats a run that stops with its time step too small, with every source edge (the reference, the logic controls and the ripple) stretched to the next whole number of steps, and prints the edge it used. The three runs were made again with that change, and every run at N = 11 and 13 and the run at ff holding N = 9 then needed the repeat (the repeated runs are listed in `doc/modes_loop.md`). At N = 8, 10, 12, 14 and 16 the 50 ps edge is already a whole number of steps, so those runs are never repeated and the loop bench's decks at N = 16 are unchanged.
