# Removal at the wake flip-flop timed against fb

The first run of the stock flow (`flow/run.sh`) ended with a worst hold slack of -0.29 ns at `ss_100C_1v60` and -0.06 ns at `ff_n40C_1v95`. Both were the removal check at the clear of `wake_held`, and the worst setup slack (0.38 ns) was the recovery check at the same pin. The flow's hold repair did not touch the path.

`rst_n` carries an input delay against fb as well as against `ref`, so that the reset is checked at the fb registers. The fb-relative delay also reaches `wake_held` through `wake_reset`, and fb and `wake` shared no clock group or exception, so OpenSTA timed an fb launch against the wake clock as if the two were synchronous. With a 0 ns input delay against the flip-flop's 0.68 ns removal time the check could not be met, and the recovery check landed on the edge where the 5.2 ns and 20 ns periods meet (120 ns).

The constraints now cut paths from fb to `wake`. The clear of `wake_held` keeps its bound of half a reference period from `ref`, which covers `rst_n` as well. The second run gave a worst hold slack of 0.525 ns at `ss_100C_1v60` and 0.093 ns at `ff_n40C_1v95`.
