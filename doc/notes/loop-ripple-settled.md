# Ripple run judged while the loop pulls in

## Seen

On the tree with the model bench's repaired measurements, the ripple run left one reference cycle without ripple after the first reference edge and judged the eight ripple periods after it (`signoff sim signoff/dorac.toml loop --corner tt` and `--corner ss`, transistors).

| Figure | tt | ss |
|---|---|---|
| `dj_pp_ps` (mean period removed) | 34.0 | 36.9 |
| the same with a quadratic removed | 21.6 | 22.9 |
| `ripple_free_drift_ps` | 11.7 | 10.6 |
| mean grid period, ripple-free cycle (ps) | 1247.8 | 1246.9 |
| mean grid period, judged window (ps) | 1249.7 | 1250.8 |
| PFD phase error at the first reference edge (ps) | -244 | -269 |
| PFD phase error, later edges (ps) | -291 to -362 | -251 to -372 |

The ripple-free cycle alone shows 11 ps of time error, a third of the figure, and the mean period moves by 2 to 4 ps between that cycle and the judged window. The restart is therefore not settled when the ripple starts.

## Cause

The reference is placed on the fb edge predicted from the lead-in run, but the PFD sees a phase error of some -250 ps at its first edge, and the loop pulls toward its own static offset of about -300 ps over the next three cycles. The ripple window starts during that correction.

## Fix

Not made yet. The ripple-free stretch must last until the phase error at the reference edges stops moving, at 200 steps a grid cycle, which costs about 5 s of CPU for every simulated nanosecond. The cheaper route is to place the first reference edge at the lead-in run's measured static offset, so that the loop starts at its settled phase, and to keep one ripple-free cycle as the check. The row `deterministic_jitter` stays pending with 34.0 ps at tt.

## After the restart was put on frequency

The pull-in came from two faults of the restart, the time-step dependence of the ring's frequency (`loop-step-dispersion.md`) and the shared tie under coil_on (`loop-coil-on-kick.md`). With both mended, a 200-step probe correcting vctrl before the ripple run, and the reference placed on the probe's first fb edge, the phase error was 0.4 ps (tt) and 0.1 ps (ss) at the first reference edge, while the PFD was still held clear, and 2.3 ps and 2.0 ps at the PFD's first comparison one reference period later, about 2 ns before the ripple started (`signoff sim signoff/dorac.toml loop --corner X`, transistors).

| Figure | tt | ss | ff |
|---|---|---|---|
| `dj_pp_ps` | 13.7 | 30.5 | 11.3 |
| `ripple_free_drift_ps` | 0.05 | 2.35 | 0.59 |
| largest PFD phase error under the ripple (ps) | 45.9 | 68.2 | 26.0 |

The ripple-free drift is now small against `dj_pp_ps`, so the figure is the ripple's own effect on the grid edges, and the row stays pending at every corner. The supply paths that carry the 80 MHz ripple into the ring and the sector buffer have not yet been separated.

The reference now rises on the probe's first fb edge, about 3 ns after the restart, where it used to rise one fb period later, so the ripple-free 20 ns end at the PFD's first comparison and the run is some 20 ns shorter than before. That is where part of the ripple run's lower CPU comes from.

## The loop's own motion in the figure

The ripple-free drift covered the 20 ns before the PFD's first comparison and could not see what followed it. The same ripple run with `RIPPLE_V` set to zero read 16.8 ps at ss and 2.8 ps at tt in place of `dj_pp_ps` (`signoff sim signoff/dorac.toml loop --corner X`, the former 27 C start), with the phase error walking 3.4, -1.7, -11.7, -13.1 and -8.5 ps over the PFD's first comparisons at ss. A large part of the 30.5 ps above was therefore the loop's own motion after the unsettled start (`loop-corner-start.md`), not the ripple's effect, and the conclusion above that the figure was the ripple's own did not hold.

The ripple run now has a control run from the same restart, with the same reference and arm and no ripple, and `ripple_free_dj_ps` is the same measure over the same judged window in the control (row `ripple_free_jitter`, 1 ps or less). With the start settled at the corner (`signoff sim signoff/dorac.toml loop --corner X`, transistors with the extracted ring):

| Figure | tt | ss | ff |
|---|---|---|---|
| `dj_pp_ps` | 15.1 | 36.3 | 15.8 |
| `ripple_free_dj_ps` | 2.9 | 7.0 | 1.9 |
| largest PFD phase error, ripple run (ps) | 43.4 | 40.9 | 27.4 |
| largest PFD phase error, control (ps) | 13.6 | 39.7 | 10.9 |

In the control the phase error at the PFD's comparisons walks from zero towards about -15 ps at tt and +13 ps at ff, by a smaller step each reference period. At ss the ring also runs about 100 ppm fast over the first reference period after the two probes, and the error walks to -40 ps. The reference is placed for zero phase error, so the loop is not yet at its own lock phase when the ripple starts. The cause of that standing offset is not found yet. At tt the UP pulse is wider than DN there while fb reaches its node before ref, which points at the pump's balance at the chosen code and vctrl together with a skew between the ref and fb edges as the PFD's flip-flops see them, and neither has been measured on its own. The row `ripple_free_jitter` stays pending at every corner, and `dj_pp_ps` stays above 10 ps.

## With the rail filters and the gate drivers

With the pump and the feedback path on filtered rails (`rail-filter-*.md`) and the ring's band gates on vreg, the clean-clone run on bdd54d5 reads `dj_pp_ps` 5.14, 6.25 and 6.03 ps and `ripple_free_dj_ps` 0.88, 1.69 and 2.44 ps at tt, ss and ff (loop bench, extracted ring). `deterministic_jitter` is met at every corner. The control's remaining walk at ss and ff is the loop's approach to its own lock phase, recorded in `loop-ripple-free-walk.md`, and `ripple_free_jitter` stays pending there.
