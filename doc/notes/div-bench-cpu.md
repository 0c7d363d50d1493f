# Dividers bench over its CPU budget

## Seen

The dividers bench took 1100 to 1300 s of CPU at each corner, against a budget of 180 s.

## Cause

A divider pair with its input buffers and the PFD load holds about 340 transistors, and one time point costs 11 to 16 ms of CPU. The bench ran five pairs side by side for the first edge at 200 MHz, then one deck per N at 800 MHz or 1 GHz with 20 ps steps over eight fb periods. The PFD sweep ran 44 reference cycles of 20 ns each with a fixed 20 ps step, and the `ref_lost` deck eight more, so most of its time points fell where nothing switches.

## Fix

1. The PFD decks run at 333 MHz (3 ns cycles) with the same 20 ps step. Every state of the PFD settles within 1.5 ns of an edge, so the figures are unchanged: the reset delay at tt is 277.5 ps against 277.7 ps with 5 ns cycles. Its supply power is scaled to the 50 MHz reference. A larger maximum step (100 ps) was tried and dropped, because `near` then became non-monotonic against the phase error.
2. The near sweep uses a 30 ps grid from 75 to 255 ps, with four zero-error cycles and the ±20 ps points.
3. One divider pair steps through N = 8, 9, 12, 15 and 16 by switching its code inputs. A period is judged once it starts six input cycles after its code changed, and each window holds one such period in any alignment. The clock runs at 500 MHz through the release, so the first fb edge and its launching clock edge stay unambiguous, and at 1 GHz after that.
4. The top-speed check runs N = 9 in one deck whose clock steps from the ring's fastest frequency to 1.3 times it, with one whole fb period judged at each.
5. The count and speed decks use KLU, a maximum step of a tenth of the input period, and `bypass=1`. At tt a speed deck at 2 GHz gave the same counts with and without `bypass`, and the fb delay read 608 ps in the count deck against 609 ps in the old 200 MHz deck without it.

## Result

Every count is exact and every row of the bench holds at the three corners (`signoff sim signoff/dorac.toml dividers --corner C --samples 0`, schematic, with the re-planned ring).

| corner | CPU (s) | reset delay (ps) | near threshold (ps) | ref_lost delay (ps) | ring fastest (MHz) | top speed tried (MHz) | margin (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 138 | 277.5 | 150 | 640 | 1257 | 1634 | 377 |
| ss | 128 | 377.7 | 210 | 866 | 970 | 1261 | 291 |
| ff | 176 | 206.6 | 120 | 501 | 1636 | 2127 | 491 |

The top speed is the highest point tried, 1.3 times the ring's fastest frequency, so the dividers' own limit lies above it. At ff the count deck alone takes nearly half of the CPU, because each time point needs more Newton iterations at −40 °C.
