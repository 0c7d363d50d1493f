# Lead-in run drifts 3 % because coil_on shares a tie

## Seen

The loop bench's lead-in run at tt (band 1, DAC code 27, pump code 4, from the 27 C solution, transistors) ran the grid from 771 MHz at 10 ns to 797 MHz at 150 ns with vreg and vctrl flat at 1.2310 V and 1.0219 V. The lead-in run's end was still 4056 ppm below 800 MHz and rising by about 0.04 % every 10 ns, so every restart from it drifted on. Holding the sector's vclk at its loaded level from the start did not change the drift. A saved run of every node showed the shared logic-high tie at 1.95 V over 40 to 60 ns and 1.84 V over 80 to 100 ns.

## Cause

The constant controls shared one kit buf_2 for each level, so the band bits sat on the same net as coil_on. The grid couples into coil_on through the coil switch and damping gates and pumped the tie above the rail, and the band switch gates followed it as it decayed.

## Fix

coil_on now has a buf_8 of its own in the loop decks. The tie then held 1.7997 V and the grid stayed between 796.9 and 797.3 MHz from 20 ns to 100 ns (lead-in run at tt from the same solution, run outside sign-off). With a buf_2 of its own coil_on still reached 2.33 V, and the sector's document now asks for a buf_8 or stronger. Separate buf_2 drivers for strong and en_sbuf as well stopped the run with a time step too small at the ring's start, so those two stay on the ties. The lead-in run was cut from 150 ns to 60 ns, since the grid settles within 20 ns.
