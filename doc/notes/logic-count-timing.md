# Half-cycle path through the count subtraction

A Yosys synthesis with the kit's `ss_100C_1v60` Liberty and an OpenSTA check with a 5 % derate (ideal clocks, no wires) missed setup by 1.17 ns on the reference clock. The path started at the count samples taken on the falling edge of `ref` and went through the Gray-to-binary chain, the window subtraction and the comparisons to a rising-edge flip-flop, all in half a period. The converted count is now registered on the rising edge, which adds one cycle of latency to both ends of every window and leaves the count unchanged. The same check (`make logic-timing`, with `LOGIC_CORNER=ff_n40C_1v95` for the fast Liberty) then gave 3.78 ns of setup slack on `ref`, 3.39 ns on fb at 250 MHz and 4.21 ns on the counter at half that rate, with hold met at `ss_100C_1v60` and `ff_n40C_1v95`. The stock flow has still to confirm this with placement and clock trees.
