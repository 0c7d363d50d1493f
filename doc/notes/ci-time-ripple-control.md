# CI time after the settled start and the ripple-free control

## Failure

The settled start, the ripple-free control and the settled model tables were to be paid for elsewhere, so that a clean-clone `.ci/run` takes no more wall time than before them. Two clean clones were run at once on one 8-core machine, each pinned to four of its cores with `taskset`, with an empty HOME and a copy of the locked limits beside each clone: commit 54f2e0f, before those changes, and commit bdd54d5, with them.

| Figure | 54f2e0f | bdd54d5 |
|---|---|---|
| wall time of `.ci/run` (min) | 41.1 | 49.2 |
| CPU of `.ci/run`, the shell's `times` (min) | 116.8 | 144.0 |
| spec check of `signoff/dorac.toml`, wall (s) | 1806 | 2115 |
| planted faults of `signoff/dorac.toml`, wall (s) | 561 | 749 |
| benches by their own `cpu_s` (min) | 98.8 | 121.3 |
| loop bench, tt, ss, ff (s) | 727, 717, 868 | 1012, 1053, 1177 |
| model bench, tt, ss, ff (s) | 239, 216, 306 | 331, 338, 364 |
| pump bench with its ten samples (min) | 21.8 | 23.6 |

The run with the changes takes 8.1 minutes (20 %) more wall time. The loop bench grew by 15.5 CPU-minutes, of which the control run is 12.8 (240 to 266 s a corner) and the second probe 1.6, and the model bench by 4.5, of which the pairs 25 mV either side of each N's lock take 58 s a corner and the settled waits of the stale-code tables 32 s. The planted filter fault runs the model bench again, which adds the rest.

## Cause

The loop bench's block measurements were already cut to what its runs read (118 to 132 s a corner where they took 130 to 187 s), and that saved about 1.3 CPU-minutes, against the 20 that the control and the settled tables added. The spec check is bound by throughput, since the benches keep four cores busy for most of its length, so its wall time follows the benches' CPU.

## Fix

Not found yet. The cuts examined so far would weaken what a bench shows, and none was made:

- The ripple and control runs share about 25 ns of their 138 ns before the ripple starts. A common run to the ripple's start, with both restarted from its end, saves about 45 s a corner, a quarter of what the control costs.
- The pump bench's mismatch samples re-measure the ring's gain under each sample's mismatch for the spur row. Taking the nominal gain would save about 6 CPU-minutes but would no longer judge the spur with the sample's own ring.
- The settling run (146 s a corner) spends most of its time loading 2987 equations of the transistor PFD, pump, filter, DAC, bias and regulator for 150 reference cycles, which its row needs.

Each bench stays within 30 CPU-minutes at a corner (the loop bench at ff takes 19.6), and the whole run takes 144 CPU-minutes on this machine, within the 180 of a 2-core machine in 120 minutes. The item stays open as `ci_time` in `signoff/pending`.
