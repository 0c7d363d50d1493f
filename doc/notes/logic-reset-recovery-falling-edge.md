# Recovery of the synchronised reset at the falling-edge registers

## Seen

With the reset synchroniser in place, `make logic-timing` reported a recovery slack of -2.40 ns at `ss_100C_1v60` at the falling-edge registers (the fb count samples and `arm`). The synchroniser's output drove 260 reset pins with no buffer in the quick check, so its edge arrived 8.94 ns after the rising edge of `ref`, and a falling-edge register has only half a period.

## Attempts

1. `set_ideal_network` on the synchroniser's output in the timing script. OpenSTA accepted the command and the path still read 8.94 ns.
2. A third flip-flop on the falling edge, cleared by the synchronised reset, for the falling-edge registers. Its own clear still came from the loaded net, with half a period, and failed by 1.07 ns.
3. The same flip-flop cleared by `rst_n` and sampling the synchroniser's first stage on the falling edge. The falling-edge registers then leave reset half a cycle before the rising-edge ones, and every register has a whole period.

## Result

With the third arrangement the quick check meets recovery with 8.64 ns of slack at `ss_100C_1v60` and 14.99 ns at `ff_n40C_1v95`, and removal with 0.29 ns and 0.23 ns. The flow buffers the net in any case, and its figures are in the Timing section of the logic document.
