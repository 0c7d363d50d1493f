# Loop latency one edge short

## Seen

The lead took the latency as the last fb edge less the ring's rising edge just before the tap edge that launched it. That gave a latency half a grid period (about 0.62 ns) shorter than the chain's own at every corner, and the model stepped with it.

## Cause

The sector buffer inverts, so a rising grid edge comes from a falling edge of the level shifter's output, and a rising fb edge from a falling ring edge. The rising ring edge just before the tap edge lies half a period after the edge that launched the chain. Stepping back from the tap edge to the ring in one step also assumes that the ring-to-tap chain is shorter than a grid period, and at ss it is not (about 1.29 ns against 1.25 ns).

## Fix

The latency is now traced stage by stage, from fb back through the tap, the grid and the level shifter to the ring, each edge launched by the latest edge of the stage before it, with the inversion in the sector buffer. Each stage is shorter than a grid period. The stages at each corner are these (`signoff sim signoff/dorac.toml loop --corner X`, the lead's last fb edge, transistors with the extracted ring):

| Stage (ps) | tt | ss | ff |
|---|---|---|---|
| ring to level shifter | | | |
| level shifter to grid | | | |
| grid to tap | | | |
| tap to fb | | | |
| latency | | | |

A pytest case runs a chain whose ring-to-tap delay is longer than a grid period.
