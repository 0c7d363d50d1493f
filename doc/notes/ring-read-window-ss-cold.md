# Ring read windows too short at ss and -40 C

## Seen

At the crossing of ss and -40 C the ring bench and the pump bench stopped with "1 rising crossings found, at least 2 needed" (`make crossings` on d813fb1, extracted ring with the schematic regulator). The ring bench's staircase reads each level for 15 ns and the pump bench's band survey for 7 ns, and band 7 at 0.80 V runs near 117 MHz there (8.6 ns a period) with the regular-threshold regulator. On commit 36c8c6f, with the lvt pass device, the same ring bench had read 128.7 MHz and passed with two crossings in the window.

## Fix

A ring staircase or ring run whose read window holds fewer than two periods is run again with every read window twice and then four times as long, and the bench fails after that. The settle times and the first run are unchanged, so tt, ss and ff read the same as before. At ss_cold the ring bench's band 7 and the pump bench's band survey settled with windows twice as long, and every bench ran at every crossing with no crash (`make crossings` on 1221922, `doc/crossings.md`).
