# PFD near window too narrow

## Seen

`near` is made by two `dfxtp_1` flip-flops. Each samples the other state flip-flop on a delayed copy of its own state. With one `dlygate4sd1_1` (114 ps at tt) as the delay, `near` fell between 45 ps and 105 ps of phase error at tt.

## Cause

The sampling flip-flop needs about 60 ps of setup time, which is subtracted from the delay.

## Fix

The delay is now a `dlygate4sd2_1` followed by a `dlymetal6s2s_1` (about 200 ps at tt). `near` falls at 157 ps at tt (between the 150 ps and 165 ps steps). The window tracks cell delay, so it is about 115 ps at ff and 202 ps at ss.
