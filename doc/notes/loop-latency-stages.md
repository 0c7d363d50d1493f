# Loop latency one edge short

## Seen

The lead-in run took the latency as the last fb edge less the ring's rising edge just before the tap edge that launched it. That gave a latency about 0.65 ns shorter than the chain's own at every corner, half a grid period and a little more, and the model stepped with it.

## Cause

The sector buffer inverts, so a rising grid edge comes from a falling edge of the level shifter's output, and a rising fb edge from a falling ring edge. The rising ring edge just before the tap edge lies half a period after the edge that launched the chain. Stepping back from the tap edge to the ring in one step also assumes that the ring-to-tap chain is shorter than a grid period, and at ss it is not (about 1.29 ns against 1.25 ns).

## Fix

The latency is now traced stage by stage, from fb back through the tap, the grid and the level shifter to the ring, each edge launched by the latest edge of the stage before it, with the inversion in the sector buffer. Each stage is shorter than a grid period. The stages at each corner are these (`signoff sim signoff/dorac.toml loop --corner X`, the lead-in run's last fb edge, transistors with the extracted ring):

| Stage (ps) | tt | ss | ff |
|---|---|---|---|
| ring to level shifter | 219.6 | 266.3 | 175.7 |
| level shifter to grid | 418.7 | 528.2 | 322.0 |
| grid to tap | 413.3 | 495.8 | 350.6 |
| tap to fb | 614.7 | 838.6 | 471.3 |
| latency | 1666.2 | 2128.9 | 1319.6 |
| latency by the former single step | 1013.4 | 1478.6 | 655.1 |

A pytest case runs a chain whose ring-to-tap delay is longer than a grid period.
