# Pump code is linear

The pump code is a linear, binary-weighted first cut. Each source and sink unit carries 7.5 uA at 1.8 V, two units are always on and the code adds 1, 2, 4 and 8 units, so Icp is 7.5 uA times (2 + code). This spans 15 to 127.5 uA instead of 15 to 120 uA in 15 % geometric steps. Code 4 gives 45 uA for the 800 MHz point. The steps are 7.5 uA everywhere, so the relative step is 50 % at code 0 and 6 % at code 15.

Measured at tt with the bias cell and vctrl held at 1.05 V:

| code | up (uA) | down (uA) |
|---|---|---|
| 0 | 14.91 | 14.95 |
| 4 | 44.72 | 44.85 |
| 8 | 74.53 | 74.76 |
| 15 | 126.73 | 127.15 |

A geometric code needs a decoder and unary legs sized in 15 % steps, and it has not been built.
