# Clock sector

The sector drives a 10 pF clock grid (kit MIM capacitors and four kit clkinv_4 local buffers, each with a 4 um by 4 um MIM load) from the sector buffer `sbuf`. Two 14.6 nH coils tie the grid to a 99 pF MIM midrail capacitor, each through its own `coilsw`. With the coils in, the calculated resonance is about 615 MHz (7.3 nH against the grid in series with the midrail capacitor), and the small stage of the buffer only has to supply the tank's loss. In bypass mode the coils are switched out and the strong leg drives the grid as a plain capacitor. A kit clkbuf_2 on its own supply takes the feedback clock from the grid. The netlist is in `spice/sector.spice`.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | clock from the level shifter, vclk swing |
| strong | in | enables the strong leg (1.8 V logic) |
| en | in | runs the buffer; low leaves the grid undriven |
| coil_on | in | closes both coil switches |
| grid | out | clock grid |
| fbtap | out | buffered grid for the divider |
| vdd_sbuf | supply | final stages of the buffer |
| vdd_vclkf | supply | pre-driver filter |
| vdd_coilsw | supply | midrail keepers |
| vdd_local | supply | local buffers |
| vdd_tap | supply | fb tap buffer |
| vss | ground | |

| mode | coil_on | strong | range |
|---|---|---|---|
| resonant | high | low | 600 to 800 MHz (N 12 to 16) |
| bypass | low | high | 400 to 600 MHz (N 8 to 11) |

The buffer must be stopped (en low) for at least 200 ns before coil_on changes.

## Sector buffer

The pre-drivers run from vclk, which `vclkf` derives from the rail through 31 ohm of res_high_po and 1 nF of nfet gate capacitance (corner 5 MHz). Each leg has its own pfet and nfet gate chains, gated by a NAND and a NOR so that a disabled leg has both final devices off. The chains taper by 4 into the final devices.

| leg | nfet | pfet | series resistor | enabled by |
|---|---|---|---|---|
| small | 200 um | 500 um | 12.5 ohm | en |
| strong | 260 um | 650 um | none | en and strong |

The series resistor carries most of the small leg's output resistance, so the grid's mean level follows the rail and the grid phase depends less on it.

## Coil switch

Each `coilsw` contains a 5000 um nfet_01v8_lvt between the coil end and the midrail, with its gate on `on` and its body on vss. Its source sits at half the rail, which is why the lvt device and its width are needed (0.7 ohm at tt, 1.4 ohm at ss). A 75 ohm kit resistor across the switch damps the open coil end in bypass mode. Two 200 kohm res_xhigh_po resistors hold the midrail at half the rail (4.5 uA per switch).

## Coil model

Each coil is a pi model of ideal elements: 14.6 nH in series with 4.9 ohm, and 60 fF in series with 100 ohm to vss at each end. Its Q is 11 at 600 MHz with the far end grounded.

## Results

The `sector` testbench (`dorac/sector.py`) drives clk from the level shifter `ls` (vreg at 1.2 V, its own vclkf instance) and measures after 30 ns of running. The swing is the smallest per-cycle peak-to-peak grid voltage over 10 ns, as a share of the rail. The buffer current is vdd_sbuf plus vdd_vclkf. The figures below are from `signoff sim signoff/dorac.toml sector --corner tt,ss,ff` on the schematic, run with the earlier grid of sixteen local buffers. The sign-off run with four local buffers and the larger trim capacitor gave 35.0, 36.9 and 36.0 % for the current ratio and 100.3, 91.0 and 106.8 % for the resonant swing at 800 MHz. The edge shift is the peak-to-peak movement of the grid's rising crossings of half the rail, from 5 ns before to 6.25 ns after a 50 mV rail step at 800 MHz, with the trend before the step removed. The driver part is the same figure taken at the small leg's pfet gate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| current ratio at 700 MHz (%) | 35.1 | 36.9 | 36.1 | 80 (stretch 50) |
| swing, resonant, 700 MHz (%) | 107.9 | 100.3 | 113.2 | 90 |
| swing, bypass, 700 MHz (%) | 96.1 | 91.1 | 99.6 | 90 |
| swing, resonant, 600 MHz (%) | 115.2 | 109.3 | 119.3 | 90 |
| swing, resonant, 800 MHz (%) | 100.2 | 91.0 | 106.7 | 90 |
| buffer current, resonant (mA) | 8.4 | 8.8 | 9.0 | |
| buffer current, bypass (mA) | 24.0 | 23.9 | 24.8 | |
| edge shift (ps) | 6.0 | 7.6 | 4.3 | 5.5 |
| edge shift at the pfet gate (ps) | 3.4 | 3.9 | 2.7 | 1.5 |
| vclkf drop, bypass (mV) | 112 | 128 | 100 | |
| vclkf corner (MHz) | 5.0 | 4.3 | 5.9 | |

Note that near resonance the grid overshoots both rails (115 % of the rail at 600 MHz, tt), so the local buffers and the fb tap see up to about 0.15 V beyond each rail.
