# Fast lock for the relock

## Seen

The model bench on 0d6f843 read relock 1.50 to 2.34 us at ss, over the 2 us row at N = 10, 11, 13, 15 and 16 and over the 1.6 us of the relock budget at every N but 8, and `relock_stale` 2.52, 3.54 and 1.90 us at tt, ss and ff. The tail after the release is held by the dac's bleed into C1 and the pump's standing charge (note "What slows the relock at ss").

## Design

For 100 reference cycles from every divider release the logic drives the fast pump code 3c + 4 (code 15 above c = 3) and closes a switch in the filter that puts R2 (res_high_po 1.41 by 21.6 um, 5.3 kOhm) in series with a low-threshold transmission gate (nfet 12/0.15, pfet 24/0.35) across R. With the gate's resistance the pair leaves R/sqrt(3), so a tripled current raises the crossover by sqrt(3) and moves the zero and the pole with it. Full-size dummies on the switch's inner node take back its channel charge (the switch was later moved to C1's node, note "Fast-lock switch kick on vctrl"). The count, the fast code and the switch return on one edge. Control bit 6 enables the mode and is set by reset.

## Attempts

Model alone on the parameters of the model bench at tt and ss on 0d6f843, the fast code's charge table taken as the normal code's scaled by the current ratio (worst relock over N, us):

| Setting | tt | ss | relock_stale at ss |
|---|---|---|---|
| mode off | 1.50 | 2.34 | 3.54 |
| Icp x2 (code 2c + 2), R/sqrt(2), 40 cycles | 1.06 | 2.18 | |
| Icp x2, R/sqrt(2), 80 cycles | | 1.58 | 2.96 |
| Icp x2, R/sqrt(2), 120 cycles | | 1.58 | 2.50 |
| Icp x3 (code 3c + 4), R/sqrt(3), 40 cycles | 0.90 | 2.06 | |
| Icp x3, R/sqrt(3), 60 cycles | 0.90 | 1.34 | |
| Icp x3, R/sqrt(3), 80 cycles | | 1.34 | 2.24 |
| Icp x3, R/sqrt(3), 100 cycles | | 1.34 | 2.06 |

Doubling the current left the relock at ss near the budget, because the high codes at ss (c = 6 and 7 at N = 15 and 16) cannot be doubled within the 4-bit code. Tripling it brought the tail in at 60 cycles, and the stale-code wake, a frequency pull of 27 %, gains up to 100 cycles. The count is 100 cycles (2 us), which ends long before LOCKED can be entered.

The first schematic placed the switch on C1's node with R2 from vctrl. Its open branch (R2 with the switch's junctions) hung on vctrl, and the filter fit with the switch open missed by 5.0 % at ss, so the bench stopped. R2 now hangs from C1's node and the switch sits on vctrl, where its junctions only add to C2; the open fit is back to 2e-5. With the switch closed the three-element fit misses by 9 % at ss up to 200 MHz because of the switch's own capacitance, so the fast fit stops at 50 MHz (2e-4).

The charge table of fast code 13 at ss first stopped the bench: its operating point fell on the false solution (the bias ladder at about 1e9 V) that the pump's seeds exist to avoid. A failed seed solve is now repeated once from the nearest solved code's seeds, which found the physical point.

## Result

`signoff sim signoff/dorac.toml model --corner X` and `signoff sim signoff/sweeps/crossings.toml model --corner X --samples 0` (model with parameters from the block decks and the extracted ring, mode on), at tt on 34c4bde, at ss and ss_cold on 2d79aed and at ff and ff_hot_low on c0c22b9. The commits after 34c4bde change only the repeated seed solve, which tt did not need, the logic bench's files and the documents:

| Corner | relock over N (us) | mode off (us) | relock_stale (us) | fast margin over N (deg) | largest error after the switch-back (ps) | R fast (kOhm) | switch charge (fC) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.72 to 0.90 | 1.06 to 1.50 | 1.46 | 51.7 to 53.3 | 22.7 | 2.32 | 0.027 | 717 |
| ss | 0.74 to 1.24 | 1.48 to 2.32 | 2.00 (2.0026) | 48.6 to 57.9 | 56.3 | 2.79 | 0.040 | 878 |
| ss_cold | 0.75 to 0.98 | 1.16 to 1.54 | 1.80 | 45.3 to 50.9 | 21.5 | 2.58 | | 1057 |
| ff | 0.68 to 0.74 | 1.02 to 1.12 | 1.20 | 50.9 to 52.1 | 21.2 | 1.92 | 0.040 | 956 |
| ff_hot_low | 0.80 to 0.86 | 1.46 to 1.64 | 1.16 | 51.7 to 53.3 | 72.4 | 2.12 | 0.048 | 738 |

The error after the switch-back is the largest over the 300 cycles that follow it, and mostly the normal code's static offset (-34 to -40 ps at ss, larger at ff_hot_low, where the crossing's static offset is -69.7 ps on the pump bench). Before the switch-back it is 4 to 8 ps at tt and 18 to 31 ps at ss, so the return moves the error by some tens of ps and stays inside the 100 ps of the relock row and the 150 ps near window. The bench costs 90 s more at tt and 45 s more at ss, mostly for the fast codes' charge tables.

`relock_stale` at ss stays over 2 us by 2.6 ns: at N = 16 the calibrated code is 7, so the fast code 15 raises the current only 1.9 times, and the cold wake starts 27 % fast.

The loop bench at tt on c0c22b9 (`signoff sim signoff/dorac.toml loop --corner tt`, transistors with the extracted ring, lpf with its new switch held open through a kit buffer) builds and meets every row it judges: lock 18.9 ps, model agreement 4.95 %, deterministic jitter 5.53 ps, ripple-free control 0.99 ps, count 0 and a correction of the right sign, with 1453 s of CPU on a loaded machine.
