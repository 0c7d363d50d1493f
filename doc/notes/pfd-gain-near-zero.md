# PFD gain above one near zero phase error

## Seen

The net UP minus DN width grows faster than the phase error for errors below about 40 ps. At tt a 20.3 ps error gives 26.3 ps of net width (gain 1.3), while a 120 ps error gives 136 ps. The same holds at ss and ff. There is no dead zone.

## Cause

A state flip-flop that was clocked less than about 100 ps before the reset arrives resets about 10 ps faster than one that has settled. The trailing pulse is therefore shortened by up to 10 ps once the error exceeds a few tens of picoseconds. Stronger state flip-flops (`dfrtp_4`) gave the same 1.3 gain with a longer overlap (358 ps).

## Status

Not fixed. A longer reset delay lowers the effect (gain 1.1 with a 460 ps overlap) at the cost of the overlap target. The loop model should treat the small-signal PFD gain as up to 1.3 for errors below 20 ps.
