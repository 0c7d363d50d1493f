# PFD reset delay too long

## Seen

The first reset path was a NAND of the two state flip-flops, a `dlygate4sd1_1` and an AND with `arm`. At tt the overlapping UP/DN pulse at zero phase error was 460 ps wide, against a target near 250 ps.

## Cause

The `dfrtp_1` reset-to-Q delay alone is about 200 ps at tt. The gate and the delay cell added another 250 ps.

## Fix

The NAND, the AND with `arm` and the delay cell were merged into one `a21oi_1` (reset when both states are high or `arm` is low), followed by a `buf_1` so that the reset pulse still outlasts the slower flip-flop. The overlap is now 278 ps at tt, 207 ps at ff and 378 ps at ss.
