# Relock on transistors held by the fast lock's end

## Seen

The whole transistor loop woken from standby at ss (N = 16, band 0, DAC code 50, pump code 7, bias and pump held on through standby) was within 100 ps 0.66 us after the divider release, and at 14 ps over the last cycles of the fast lock. On the edge that returns the normal code and opens the filter switch the error went to -14, -83, -127, -124 and -109 ps over the next five cycles, and was back within 100 ps 2.10 us after the release. The relock read 2.38 us from the wake pin against 2 us (`signoff sim signoff/sweeps/relock.toml relock_ready --corner ss -j 1` on 1a5f008).

The model started from the same codes, release and vctrl reads 1.22 us, with 21 ps before the fast lock's end and at most 46 ps after it, so the agreement row reads 48.7 % against 20 %.

## Cause

The step comes from the switch's opening, which the model carries only as the charge measured at the filter's own bench. The run's C1 node moves by 0.1 mV at that edge, so the error is held on vctrl rather than in C1's charge.

## Fix

None on this circuit. The benches `relock_ready` and `relock_whole` judge the filter and the model once they change, from the same start.
