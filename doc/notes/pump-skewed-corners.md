# Pump balance at the skewed corners

## Seen

At fs, 1.71 V and 125 °C the pump bench put +8.04 fC into vctrl at zero offset (pump code 4, vctrl 1.05 V), a static offset of -301.5 ps with the charge nearly flat against offset (`signoff sim signoff/sweeps/crossings.toml pump --corner fs_hot --samples 0 -j 1` on 57c3ae5, schematic PFD, pump and filter). With the PFD's inputs driven as in the core (note "Pump bench drives the PFD as the core does") the same design gives, from the lock runs at -10, 0 and +10 ps:

| Corner | Charge at 0 ps (fC) | Static offset (ps) |
|---|---|---|
| tt | +0.87 | -16.9 |
| ss | +2.00 | -57.1 |
| ff | -0.78 | +8.4 |
| ss_cold | -0.13 | +6.0 |
| ff_hot_low | +3.14 | -66.5 |
| ss_low_rc | +2.29 | -45.5 |
| ff_high_rc | -0.85 | +11.8 |
| sf_hot | -0.27 | +9.0 |
| fs_hot | +8.86 | -217.2 |
| sf_cold | -3.75 | +37.8 |
| fs_cold | +2.16 | -31.6 |

## Cause

At fs_hot the PFD is not at fault. UP and DN stay within a few millivolts of each other through the 278 ps pulse, and each switch pair conducts. Sense sources on the four switches that face vctrl showed the UP pair passing +13.0 fC and the DN pair -5.0 fC in one comparison, almost all through the PMOS halves. Two things part them.

- The pump's off current units leak. A disabled unit is a low-threshold PMOS of 64/2 µm with its gate at its source, and at fs and 125 °C each carries 0.27 µA through its cascode into `nup`. At code 4 ten units are off, so UP is 30.1 µA where DN is 27.2 µA.
- That 2.9 µA flows into the replica buffer whenever both currents idle on `vrep`, and lifts `vrep` 16.0 mV above vctrl. `nup` and `ndn` (0.34 pF together) then start every pulse 16 mV away from where the switches take them, and hand that charge to vctrl. With `vrep` forced to vctrl by a controlled source the charge at fs_hot fell from 8.04 to 2.68 fC.

What remains is the switches' own charge. The NMOS and PMOS halves of each transmission gate inject charge of opposite sign, and the share of each moves with the process skew. It is +2.7 fC at fs_hot and -5.6 fC at sf_cold with an ideal replica.

## Changes taken

- A disabled unit now turns its cascode off as well (gate to the rail through `m83` and the like, to `pcas` through a 10/0.35 µm pass device) and its source node is pulled to ground (`m84` and the like), so its leakage no longer reaches `nup`. With a 1 µm pass device the cascode gates floated during the pulse and the charge at ff_hot_low went flat (4.96, 4.94 and 4.99 fC at -10, 0 and +10 ps), so the pass devices are 10 µm wide.
- The replica buffer's pair is 32/2 µm and its mirror 16/2 µm (from 16/0.5 and 16/1 µm). With both changes, `vrep` sits -4.1 to +1.6 mV from vctrl with the currents idle at tt, ss, ff, ss_cold, ff_hot_low, fs_hot and sf_cold, where it sat -4.7 to +16.0 mV before.

## Attempts not taken

Each line gives the charge at zero offset and the static offset from the lock runs at -10, 0 and +10 ps (code 4, 1.05 V), run on a copy of the netlisted cells with the change, as `dev/pump_offset.py` runs them. The first four used the former bench's inverter-driven fb and an ideal replica, to find the switches' own share.

| Change | Result |
|---|---|
| PMOS halves alone as switches | tt +0.92 fC (-15.0 ps), ff +0.80 (-12.2), ss_cold -0.01 (+0.4), sf_cold -0.02 (+0.2), sf_hot +0.61 (-14.4), fs_hot +3.51 (-100.5) |
| as above, reset delay through `dlygate4sd1_1` in place of `buf_1` | tt +1.10 (-21.6), ff +1.04 (-18.7), sf_cold 0.00 (0.0), fs_hot +3.77 (-128.2); a longer overlap does not help, so the slower switch is not starved |
| 300 fF on `ndn` | tt +2.14 (-30.6), ff +1.42 (-15.6), sf_cold -0.41 (+3.8), fs_hot +4.50 (-124.7) |
| regular-threshold PMOS for the current units and their references | leakage gone (UP 18.31, DN 18.43 µA at fs_hot), but the pump current at fs_hot fell from 27.2 to 18.4 µA |
| PMOS halves alone, real replica, core drivers | tt +2.30 (-52.4), ss +2.95 (-89.9), ff +2.19 (-33.4), sf_cold +0.55 (-9.3), fs_hot +9.59 (-236.6) |
| as above with the leakage mended | fs_hot +5.89 (-166.3), other corners within 0.03 fC |
| as above with PMOS cascodes of 16 µm in place of 32 µm | tt +2.44 (-55.9), ss +2.88 (-89.4), ff +2.33 (-38.1), fs_hot +5.10 (-147.8) |

The PMOS halves alone hold the cold corners but put about +2 fC into vctrl at every corner once the core's fb driver is in place, so the transmission gates are kept.

## Status

With the two changes the lock runs give tt +0.24 fC (-4.6 ps), ss +1.32 (-37.2), ff -1.60 (+17.2), ss_cold +0.01 (-0.2), ff_hot_low +1.00 (-25.7), ss_low_rc +1.66 (-31.9), ff_high_rc -1.64 (+22.9), sf_hot -0.72 (+19.8), fs_hot +3.38 (-97.5), sf_cold -3.88 (+38.0) and fs_cold +1.26 (-18.2). The pump bench's own figures are in `signoff/pending`. The limit is met at tt and ss_cold alone. The remainder follows the process skew through the transmission gates' injected charge, about +1.3 fC at ss and +3.4 fC at fs_hot against -3.9 fC at sf_cold, and the core's fb edge adds about +1 fC at every corner. The next step is a pump whose switch nodes do not move between vrep and vctrl, for example switches at the sources of the cascodes, or the fb and ref edges matched at the PFD through a stronger divm output buffer (0.0 ps at tt, -28.5 ps at ss and +22.6 ps at ff with `clkbuf_16`, note "Pump bench drives the PFD as the core does").
