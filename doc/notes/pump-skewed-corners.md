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

## Change taken

A disabled unit now turns its cascode off as well (gate to the rail through `m83` and the like, to `pcas` through a 10/0.35 µm pass device) and its source node is pulled to ground (`m84` and the like), so its leakage no longer reaches `nup`. At fs_hot UP and DN are then 26.99 and 27.16 µA, and `vrep` sits 5.9 mV above vctrl. With a 1 µm pass device the cascode gates floated during the pulse and the charge at ff_hot_low went flat (4.96, 4.94 and 4.99 fC at -10, 0 and +10 ps), so the pass devices are 10 µm wide.

## Attempts not taken

Each line gives the charge at zero offset and the static offset from the lock runs at -10, 0 and +10 ps (code 4, 1.05 V), run on a copy of the netlisted cells with the change, as `dev/pump_offset.py` runs them. The first three used the former bench's inverter-driven fb and an ideal replica, to find the switches' own share, and the fourth and the last are from operating points alone.

| Change | Result |
|---|---|
| PMOS halves alone as switches | tt +0.92 fC (-15.0 ps), ff +0.80 (-12.2), ss_cold -0.01 (+0.4), sf_cold -0.02 (+0.2), sf_hot +0.61 (-14.4), fs_hot +3.51 (-100.5) |
| as above, reset delay through `dlygate4sd1_1` in place of `buf_1` | tt +1.10 (-21.6), ff +1.04 (-18.7), sf_cold 0.00 (0.0), fs_hot +3.77 (-128.2); a longer overlap does not help, so the slower switch is not starved |
| 300 fF on `ndn` | tt +2.14 (-30.6), ff +1.42 (-15.6), sf_cold -0.41 (+3.8), fs_hot +4.50 (-124.7) |
| regular-threshold PMOS for the current units and their references | leakage gone (UP 18.31, DN 18.43 µA at fs_hot), but the pump current at fs_hot fell from 27.2 to 18.4 µA |
| PMOS halves alone, real replica, core drivers | tt +2.30 (-52.4), ss +2.95 (-89.9), ff +2.19 (-33.4), sf_cold +0.55 (-9.3), fs_hot +9.59 (-236.6) |
| as above with the leakage mended (1 µm pass devices) | fs_hot +5.89 (-166.3), ff_hot_low +4.22, other corners within 0.04 fC (fs_cold not read, its fb flip-flop started set) |
| as above with PMOS cascodes of 16 µm in place of 32 µm | tt +2.44 (-55.9), ss +2.88 (-89.4), ff +2.33 (-38.1), fs_hot +5.10 (-147.8) |
| replica buffer's pair 32/2 µm and mirror 16/2 µm (from 16/0.5 and 16/1 µm), with the leakage mended | `vrep` within -4.1 to +1.6 mV of vctrl where it was -4.7 to +5.9 mV; pump bench below |

The PMOS halves alone hold the cold corners but put about +2 fC into vctrl at every corner once the core's fb driver is in place, so the transmission gates are kept.

The longer replica buffer was taken through the pump bench (`signoff sim signoff/dorac.toml pump --corner X --samples 0 -j 1`, and `signoff/sweeps/crossings.toml` for the crossings, on ae673f6 to d59691b; the later commits of that range change no figure of these runs). It gave a static offset of -4.6 ps at tt, -30.9 at ss, +18.9 at ff, +0.1 at ss_cold, -25.9 at ff_hot_low, -29.7 at ss_low_rc, +25.7 at ff_high_rc, +19.8 at sf_hot, -124.0 at fs_hot, +56.0 at sf_cold and -18.1 at fs_cold. Its mismatch run at tt (`signoff sim signoff/dorac.toml pump --corner tt -j 1`) lost the spur row, because sample 3 found no balanced offset at 1.30 V in seven runs. There the charge rose from 2.14 to 2.36 fC as fb moved 100 ps early, where the same sample with the former buffer fell from 2.26 to -1.81 fC, so the longer buffer no longer holds `vrep` through the pulses at the top of the window. It was taken out.

## Status

The pump bench at tt gives -16.7 ps (+0.35, +0.87 and +1.66 fC at -10, 0 and +10 ps), with the spur met on all ten mismatch samples (-55.0 to -53.9 dBc) and the pump at 44.5 µA (`signoff sim signoff/dorac.toml pump --corner tt -j 2` on 90dfe51, 222 s of CPU for the nominal run). With the leakage mended, the lock runs give tt +0.87 fC (-16.9 ps), ss +2.00 (-57.2), ff -0.78 (+8.4), ss_cold -0.14 (+6.1), ff_hot_low +2.33 (-53.1), ss_low_rc +2.38 (-47.0), ff_high_rc -0.85 (+11.8), sf_hot -0.22 (+7.7), fs_hot +5.08 (-142.7), sf_cold -3.75 (+37.9) and fs_cold +2.16 (-31.6). Those at ff_hot_low and fs_cold are with the 10 µm pass devices, the others with 1 µm ones, which at those corners agree within 0.1 fC with the former cascodes tied to `pcas`. The limit is met at ff, ss_cold and sf_hot, and missed by 1.8 ps at ff_high_rc. These are the lock runs at -10, 0 and +10 ps alone, and the pump bench adds runs at -50 and +50 ps, so its figure differs where the charge bends (on the longer-buffer design, ss read -37.2 ps from the lock runs and -30.9 ps from the bench). At fs_hot both sides conduct (+4.70 and +5.35 fC at -10 and +10 ps), so the one-sided dead zone is gone. The pump bench on the longer-buffer design read a spur of -49.1 dBc there.

The remainder has two parts. The core's fb edge adds about +1 fC at every corner (note "Pump bench drives the PFD as the core does"). The transmission gates' injected charge and the replica buffer's offset follow the process skew, from about -4 fC at sf_cold to +3 fC at fs_hot. The next steps are a replica buffer with more gain that still holds `vrep` through the pulses at 1.30 V, a pump whose switch nodes do not move between `vrep` and vctrl (for example switches at the sources of the cascodes), and fb and ref edges matched at the PFD, for example with a stronger divm output buffer (0.0 ps at tt, -28.5 ps at ss and +22.6 ps at ff with `clkbuf_16`).

## Taken out

The cascode switch-off of the disabled units was taken out of the pump again. With it the loop bench's lead-in run, the whole deck started with `uic` from the lock start's solution, stopped with its time step too small 0.34 ns after its start at ss and 0.02 ns at ff (clean-clone run of `.ci/run` on f8382b1), and the same deck with the former pump subcircuit ran through. The pump is therefore as before this change, and the static offset figures of the "Seen" table above (b503623) stand. The leakage into `nup` at fs and 125 C stays the first thing to mend, with a start that holds the new nodes.


## Crossings run on the present pump

`make crossings` on 082e3f2 (doc/crossings.md, pump bench with the core's fb stage and rails, lock decks seeded from their own operating point, nominal circuit, schematic) ran every crossing and skewed corner through and gave ss_cold +6.2, ff_hot_low -69.7, ss_low_rc -42.1, ff_high_rc +12.1, sf_hot +9.1, fs_hot -299.2, sf_cold +55.8 and fs_cold -31.7 ps. At fs_hot and sf_cold the zero-charge offset lies outside the bench's runs at -50 to +50 ps, so the figure extends the end segment: fs_hot's charge at 0 ps is +8.85 fC, as on b503623 (+8.86 fC), and the segment from -50 to -10 ps (+7.23 to +8.43 fC) gives -299.2 ps where the lock runs at -10 to +10 ps gave -217.2 ps. The misses stay in `crossing_static_offset`.
