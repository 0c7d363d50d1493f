# Ripple walks the phase at ss in both modes

## Seen

The modes bench's ripple runs (`signoff sim signoff/sweeps/modes.toml modes_loop --corner C --at n=N`, transistors with the extracted ring) read `dj_pp_ps` of 13.5 to 15.8 ps at tt and 10.9 to 13.5 ps at ff over N, but 60.0 to 74.7 ps at ss from N = 8 to 12 and 31.8 to 37.7 ps at ss from N = 13 to 16. The restart was settled in every run, with a ripple-free drift of 0.14 to 0.54 ps at tt and 1.1 to 4.0 ps at ss. The PFD phase errors at the reference edges differ in kind between the corners.

| Reference edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| tt, N = 12 (ps) | 1.6 | 2.6 | -27.4 | 2.6 | 17.0 | -36.6 | 17.2 |
| ss, N = 12 (ps) | 0.5 | 1.4 | -3.1 | 100.0 | 194.5 | 150.9 | 222.3 |
| ss, N = 11 (ps) | -2.6 | 1.6 | -20.1 | 76.9 | 151.2 | 72.4 | 147.6 |
| ss, N = 13 (ps) | 0.6 | 1.5 | -29.3 | 34.1 | 94.6 | 33.8 | 100.1 |
| ss, N = 16 (ps) | 1.2 | 3.4 | -32.3 | 13.5 | 51.8 | -0.9 | 40.5 |

The ripple starts just after edge 1. At tt (and at ff, N = 11) the error swings by some 50 ps about zero with the five-cycle pattern of an 80 MHz ripple on a 50 MHz loop. At ss it climbs within three reference cycles and stays high for the rest of the judged window, to 150 to 220 ps at N = 8 to 12, about 100 ps at N = 13 and about 50 ps at N = 16, and `dj_pp_ps` follows the size of that climb.

## Cause

Not measured. The climb looks like a shift of the grid's mean frequency under the ripple at ss, which the loop then corrects during the judged window, so the correction's curvature counts as time error once only the mean period is removed. Which block turns the ripple into that shift (the regulator, the level shifter and pre-drivers on vclk, or the dividers and pump on the rail) has not been separated.

## Fix

None yet. The row `deterministic_jitter` is pending at every corner, and `doc/modes_loop.md` records the figure at each N as measured.
