# Wake as built: the pump is not biased at the release

## Seen

The whole transistor loop woken from standby at ss as the logic is built (`signoff sim signoff/sweeps/relock.toml relock_whole --corner ss -j 1` on f9b2623, the filter and bench of the present design, extracted ring, the other blocks schematic, N = 16, band 0, DAC code 50, pump code 7) did not relock in its 5.88 us. From the first comparison the error grew by about 0.5 to 1 ns a cycle, fb slipped cycles through the whole run, and vctrl stayed at 1.222 V from about 0.7 us after the release to the end, so the pump stopped driving the filter. The bench stops with the error "the error was not within 100 ps over the run's last cycles" and writes its figures (pump bias 803.5 mV from its final level at the release).

## Cause

STANDBY turns the bias and the pump off, and the wake turns them on at the enable edge, 240 ns before the divider release in resonant mode. At ss the pump's bias lines take far longer than that: `vbn` was still at 0.04 V at the release and reached 0.69 V only about 0.6 us later, and `pbias` fell from 1.71 to 1.26 V over the same time. The first comparisons therefore run on a pump with no sink current and fb slips cycles. Which signal then keeps the pump from driving vctrl was not read from this run's waves, which hold only vctrl, vreg, C1's node and the pump's bias lines. With bias and pump held on through standby (`relock_ready`), the same wake relocks (document "Whole transistor loop through a wake").

## Fix

Not built. Either the bias and pump stay on through standby (their standby current then counts), or the release waits for the pump's bias by a count that the wake deck shows to hold at every corner.
