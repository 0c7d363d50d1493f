# Pins against the right-edge power stripe

## Seen

The flow run with the reset synchroniser and the cut `rst_n` (`signoff sim signoff/dorac.toml flow --corner tt`) reached 17 violations in detailed routing by the fifth iteration and kept 17 through the sixteenth, where it was stopped. Every one was a met3 spacing violation between a pin on the die's right edge (`addr[3]`, `strong`, `rdata[2]`, `icp[1]`, `we`, `wdata[3]` and others) and VSS.

## Cause

The logic grew, so the die grew to 206.41 um and the last VSS met4 stripe of the power grid (27.14 um pitch from 14.15 um) fell at 204.13 to 205.73 um, across the core's right edge at 205.16 um. Its via stacks to every met1 rail put met3 within spacing of the met3 pins that the pin placer had put on that edge. The first stripe sits 14 um in from the left edge, so the left edge cannot meet the same clash.

## Fix

`PLACE_PINS_ARGS = -exclude right:*` keeps the pins off the right edge. The next run routed with 0 violations, setup slack 3.025 ns and hold slack 0.282 ns at `ss_100C_1v60` (3.758 and 0.138 ns at `ff_n40C_1v95`).
