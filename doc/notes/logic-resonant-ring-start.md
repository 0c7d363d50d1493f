# Sector buffer driven through the ring's start, and a late divider release

## Seen

With a check added to every logic case that the buffer and the strong leg stay off while the closed coils meet a ring that has run for less than its start delay, the previous logic failed at every resonant start. At the cold start of N = 16 (tt parameters) `en_sbuf` rose 80 ns after `en_ring` with `strong` high. At a wake the release of the dividers came 440 ns after a wake pin at N = 10 (the model assumed 200 ns at tt), and the design review counted 685 ns at N = 16.

## Cause

POWER and WAKE shared one sequence that started the buffer with the strong leg on as soon as the coils were in place, while vreg and the ring still climbed from zero. WAKE also waited 12 cycles to restart the buffer after the coils closed and 16 more to settle before CLOSE, and CLOSE held the dividers for another cycle, although they had been held since STANDBY.

## Fix

WAKE enables every block and sets the coils on the edge that takes the wake, and releases the dividers on CLOSE entry. In resonant mode the strong leg stays off and the buffer starts 9 cycles (180 ns) after the ring is enabled, above the wake deck's start delay at every corner (167.5 ns at ss). The release then comes at most 240 ns after the wake pin in bypass mode and 260 ns in resonant mode, and the model takes the same counts.

The wake deck with the sector in its grid deck and the ring's output wire later read a start delay of 182.4 ns at ss (`signoff sim signoff/dorac.toml model --corner ss`), above the 180 ns of 9 cycles, so the count is 10 cycles (200 ns). The release then comes at most 260 ns after the wake pin in bypass mode and 280 ns in resonant mode.

At the crossing of ss and -40 C the model bench stopped on the wake deck's start delay of 205.6 ns, above the 200 ns of 10 cycles (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold`, extracted ring with the schematic regulator). The count is 11 cycles (220 ns), 7 % above that delay, and the release then comes at most 280 ns after the wake pin in bypass mode and 300 ns in resonant mode. With that count the same bench at ss_cold runs to its end.

With the regular-threshold regulator the same deck at ss and -40 C reads 218.5 ns (`make crossings` on 1221922, model bench), 1.5 ns inside the 220 ns of 11 cycles. A twelfth cycle would take the release in resonant mode to 320 ns after the wake pin, past the 300 ns that the relock budget allows, so the margin has to come from a shorter dead start of vreg after its enable. This stays listed as `crossing_ring_start` in `signoff/pending`.
