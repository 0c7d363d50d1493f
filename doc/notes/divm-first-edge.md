# First fb edge after reset

While `rstb` is low, div23 is held with `out` high and every divm flip-flop is cleared except the load flip-flop, which is set. The first divm clock therefore loads M, and the first fb rising edge is launched by clk rising edge number 2M after `rstb` rises. No swallow happens before that edge, so odd and even N give the same count. Every later fb period is exactly N clk cycles.

| N | M | odd | first fb edge (clk rising edges) |
|---|---|---|---|
| 8 | 4 | 0 | 8 |
| 9 | 4 | 1 | 8 |
| 12 | 6 | 0 | 12 |
| 15 | 7 | 1 | 14 |
| 16 | 8 (coded 0) | 0 | 16 |

The count holds when `rstb` rises while clk is low. If `rstb` rises while clk is high, the last div23 stage evaluates at once and the first fb edge comes one clk edge earlier (2M - 1). fb rises about 0.6 ns after its launching clk edge at tt (div23 and the `dfrtp_2` clock-to-Q).

`swallow` is high for the div23 cycle that starts at the fb rising edge, so the cycle after it is the one stretched to three clk periods. divm flip-flops are clocked on the rising edge of div23 `out` (the falling edge of its internal state), which gives `swallow` two clk periods to settle before div23 samples it.
