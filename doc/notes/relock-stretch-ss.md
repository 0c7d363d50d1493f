# Relock stretch out of reach at ss

## Seen

The relock row is met at every corner with the dividers released 300 ns after the wake pin, but the 1 us stretch row is not: 1.20 us at tt, 1.68 us at ss and 1.02 us at ff (model bench, `signoff sim signoff/dorac.toml model --corner X` with the model's release held at 300 ns, model with parameters from the block decks and the extracted ring). At ss the worst N is 8, which also passes the 1.6 us that the relock budget allows there.

## Cause

Past the release the relock is the loop's own settling from the phase error of the first comparison, which the model takes as the divider delay or a 2 ns preset error either way. It does not depend on the release time once the ring has started: the settling at ss is the same 1.38 us for every release from 200 to 300 ns. The settling of the worst N is 0.90 us at tt (N = 8), 1.38 us at ss (N = 8, +2 ns) and 0.72 us at ff (N = 9). The release itself cannot come before the synchroniser and the ring's start delay, which take 180 ns at tt and ff and 240 ns at ss.

## Attempts

The same model runs were repeated from the bench's own parameters with one change at a time, at ss.

| attempt | worst relock at ss (us) |
|---|---|
| as built, release at 300 ns | 1.68 |
| 1: release at 240 ns, the earliest the start delay allows | 1.62 |
| 2: release at 200 ns | 1.58 |
| 3: no preset error, the divider delay alone (1.0 ns at N = 8) | 1.58 |
| 4: pump code raised by 1, 2 and 4 during the relock, release at 300 ns | 1.56, 1.46, 1.30 |

Attempt 4 with four codes more puts the crossover at N = 8 at 3.15 MHz, above the 3 MHz bandwidth row, and still leaves 1.0 us of settling. Even attempt 3 settles in 1.28 us after the release. The settling alone exceeds 1 us at ss at every release, so the stretch row cannot be met there with a loop that holds the bandwidth rows. At ff the row is met with a release at 260 ns or earlier (0.72 us of settling). At tt it would need a release within 100 ns of the wake, shorter than the ring's own start delay of 138 ns.

The relock budget is release plus each corner's settling. With the release at 300 ns it gives 1.20, 1.68 and 1.02 us, so the 1.6 us held at ss needs the release within 220 ns of the wake pin, which the start delay at ss does not allow. The 2 us row keeps 16 % margin at ss.

With the regular-threshold regulator, the per-code pump tables and the 11-cycle ring start, the worst relock is 1.28 us at tt, 1.56 us at ss and 1.16 us at ff (`signoff sim signoff/dorac.toml model --corner X` on d813fb1). The regulator's start after a wake is slower (137.0 against 128.7 ns at ff), so the stretch row is now missed at ff as well.
