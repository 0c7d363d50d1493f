# Relock on transistors held by the fast lock's end

## Seen

The whole transistor loop woken from standby at ss (N = 16, band 0, DAC code 50, pump code 7, bias and pump held on through standby) was within 100 ps 0.66 us after the divider release, and at 14 ps over the last cycles of the fast lock. On the edge that returns the normal code and opens the filter switch the error went to -14, -83, -127, -124 and -109 ps over the next five cycles, and was back within 100 ps 2.10 us after the release. The relock read 2.38 us from the wake pin against 2 us (`signoff sim signoff/sweeps/relock.toml relock_ready --corner ss -j 1` on 1a5f008).

The model started from the same codes, release and vctrl reads 1.22 us, with 21 ps before the fast lock's end and at most 46 ps after it, so the agreement row reads 48.7 % against 20 %.

## Cause

Not found by this run. At the edge where the switch opens, the model changes R and the pump code and puts 0.04 fC into C1, the switch's charge measured on the filter's own deck. In the run C1's node steps by -0.14 mV within 2 ns of that edge (about 18 fC on C1's 130 pF, the pump's pulse of that cycle included). The waves of the run (`relock.txt` in its folder, with vctrl and C1's node) hold the rest.

## Fix

None on this circuit. The benches `relock_ready` and `relock_whole` judge the filter and the model once they change, from the same start.
