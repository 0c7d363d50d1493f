# Level shifter: ac-coupled input

The level shifter couples the ring output through a MIM capacitor (W 4.5 um, L 4.5 um, about 45 fF) into an inverter on vclk that is biased at its own trip point by a res_xhigh_po of about 150 kOhm. The input swing of 0.8 to 1.3 V is centred on the trip point, so the duty cycle stays near 50 % without a bias current and without a cross-coupled stage. An inverter, a NAND with en and a final inverter follow. With en low the output is held low. The high-pass corner of about 20 MHz lies well below the ring's lowest frequency, and the bias settles within about 10 ns of the ring starting.

Measured with the ring on an ideal vreg and an inv_4 input plus 30 fF as load, vclk held at 1.75 V (tt), 1.66 V (ss) and 1.84 V (ff):

| corner | band | vreg (V) | frequency (MHz) | duty (%) | delay (ps) | vclk current (mA) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.80 | 488 | 49.0 | 223 | 0.07 |
| tt | 0 | 1.30 | 1505 | 49.9 | 194 | 0.22 |
| tt | 7 | 0.80 | 269 | 48.9 | 212 | 0.04 |
| tt | 7 | 1.30 | 939 | 49.3 | 191 | 0.14 |
| ss | 0 | 1.30 | 1188 | 50.3 | 244 | 0.17 |
| ss | 7 | 0.80 | 243 | 49.5 | 272 | 0.04 |
| ff | 0 | 1.30 | 1900 | 49.7 | 157 | 0.29 |
| ff | 7 | 0.80 | 314 | 48.8 | 166 | 0.05 |

Delay is from the ring output crossing half of vreg to the level shifter output crossing half of vclk. These runs used the process corner with typical resistors and capacitors.

The cell has no bias input, so ibias_ls is not used by it. The vreg pin is kept for the port list and is not connected inside.
