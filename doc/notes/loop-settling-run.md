# Settling run: behavioural oscillator and dividers

## Seen

The settling run keeps the PFD, pump, filter, DAC, bias and regulator as transistors and replaces the ring, level shifter, sector and dividers by the fitted block `osc_divider`. At tt, from band 3, DAC code 31 and pump code 2 (the codes that the model chose on the measured blocks) with a 2 ns phase error, the error fell from 1945 ps to 47 ps by cycle 20 and settled near -60 ps. The lock error over the last 40 cycles was 65.1 ps with a largest step of 100 ps, which took about 550 s of CPU. The whole transistor loop at tt recorded 68.4 ps from the same codes, with the same standing offset of about -60 ps, so the fitted block reproduces the loop's settled state.

## Cause

The run took 15,836 accepted time points with a largest step of 500 ps and about 31,000 with 100 ps, at about 23 ms each. The points gather around the reference and fb edges (about 84 a cycle around the rising edges and the PFD reset, 38 around the falling edges), and every point evaluates some 650 devices of the PFD, pump, DAC and logic buffers.

## Fix

The largest step is 500 ps. The lock error moved from 65.1 ps to 64.6 ps and the CPU fell to 366 s at tt.

`.option bypass=1` was tried on the same deck. It cut the CPU to 281 s but gave 259.1 ps in place of 64.6 ps, so bypass is not used in the settling run.
