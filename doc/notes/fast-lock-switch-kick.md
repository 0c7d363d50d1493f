# Fast-lock switch kick at the fast lock's end

## Seen

The whole transistor loop woken from standby at ss (extracted ring, the other blocks schematic, N = 16 in resonant mode, band 0, DAC code 50, pump code 7, bias and pump held on through standby) was within 100 ps 0.66 us after the divider release and at 14 ps over the fast lock's last cycles. On the edge that opens the filter's fast-lock switch and returns the pump code, the error went to -14, -83, -127, -124 and -109 ps over the next five cycles and was back within 100 ps 2.10 us after the release. The relock read 2.38 us from the wake pin against 2 us (`signoff sim signoff/sweeps/relock.toml relock_ready --corner ss -j 1` on 1a5f008). The model from the same start read 1.22 us, an agreement of 48.7 % against 20 %, and the model bench at ss read relock 0.74 to 1.24 us.

## Cause

The switch was a transmission gate (nfet_01v8_lvt 12/0.15, pfet_01v8_lvt 24/0.35) between vctrl and R2, with full-size dummies on its inner node. As it opened, the half of its channel charge on the vctrl side went straight onto C2 (2 pF) and only the inner node's half was taken back. On the filter alone at 1.05 V the opening left +19.4 fC on vctrl and -19.4 fC on C1 at tt (+19.6 and -19.5 fC at ss), a pulse of about 10 mV that relaxes into C1 within about 8 ns. The regulator passes it to the ring, and its area stays behind as a phase step of about 105 to 145 ps at the fb input. The kick bench below read 11.8 mV peak and 76.8 mV·ns on vctrl and 90.5 mV·ns on vreg over 100 ns at tt on the filter of c6ec2c7.

The model carried the switch as one charge on C1, the filter's charge after the opening less that of a held run (0.027 fC at tt, 0.040 fC at ss). That total is nearly zero because the switch moves charge between the filter's nodes, and a charge on C1 moves vctrl by q/(C1 + C2), so the model saw no kick and no transistor run moved the switch.

## Fix

The switch now sits on C1's node. R2 (res_high_po 1.41 by 14.6 um, about 3.6 kOhm) runs from vctrl to the inner node nfast, and a small gate (nfet_01v8_lvt 0.6/0.15, pfet_01v8_lvt 5/0.35, the pfet's well on nc1) joins nfast to nc1. The channel charge leaves mostly towards C1, where it barely moves vctrl and a shorted pfet (3.5/0.35) takes it back. The kit's SPICE models do not carry the pfet well-to-substrate junction, so it loads nc1 unseen, and its leakage at 125 C is not in the pump bench's leakage figure.

Moving the switch alone was not enough. The charge that the gate overlap couples onto nfast while the switch is open drains through R2 onto vctrl, and with dummies that switch together with the switch it drained on the opening but went to C1 on the closing, so no dummy size served both edges (about -10 mV·ns of vctrl area on the closing in scratch decks for a size that mended the opening). The switch is therefore closed only while fast and a copy delayed by about 0.8 ns are both high, and two trims on nfast (nfet 0.42/0.15, pfet 1.28/0.35) are driven while either is high. The trims switch only while the switch is open and cancel the overlap charge in both directions. With the switch closed the filter fits 0.996, 1.004 and 0.970 of R/sqrt(3) at 1.05 V at tt, ss and ff (`characterise.filter_values` on 3f6f41b).

The model now carries the charge that each edge leaves on vctrl and on C1, as tables against vctrl, applied as steps of both node voltages, the closing at the release and the opening at the switch-back (document "Loop model", section Fast lock). The bench recovers the vctrl share from the area of vctrl's departure from its final value and checks the recovery on known charges. Its first run on 3ede284 stopped at ss and ff in the kick of the closing, because a vctrl step of some 10 uV was settled against 1e-12 V on states near a volt and rounding never let it get there. The kick is now advanced as the departure from the start.

## Kick bench
`dev/lpf_switch.py` wires filter, dac, idle pump, bias and regulator as in the core, with 1.5 kOhm on vreg for the ring. Each run starts from the operating point at the corner's temperature with vctrl held at its level, and fast falls (opening) or rises (closing) through 300 Ohm with a 100 ps edge two reference cycles later. A run in which fast stays put is subtracted. Peaks and areas are read over five reference cycles (100 ns) from the edge, and the charge left on C1 and C2 ten cycles after it.

`.venv/bin/python dev/lpf_switch.py build/dev_lpf_X X` at tt, ss and ff on 6f5a9b3 and at sf_hot and fs_hot (of the crossings sweep) on acf8c0b, the same filter and bench, schematic. Opening is in the first five value columns and closing in the last five.

| Corner | vctrl (V) | vctrl peak (mV) | vctrl area (mV·ns) | vreg peak (mV) | vreg area (mV·ns) | charge left (fC) | vctrl peak (mV) | vctrl area (mV·ns) | vreg peak (mV) | vreg area (mV·ns) | charge left (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.80 | 0.47 | -0.55 | -0.058 | -0.66 | 0.127 | 0.42 | -0.87 | -0.082 | -1.02 | -0.132 |
| tt | 1.05 | 0.99 | 0.50 | 0.142 | 0.59 | 0.144 | 0.86 | -0.03 | 0.094 | -0.02 | -0.131 |
| tt | 1.30 | 1.28 | -0.26 | 0.121 | -0.31 | 0.210 | 1.29 | 1.14 | 0.137 | 1.27 | -0.186 |
| ss | 0.80 | 0.64 | 0.43 | 0.093 | 0.52 | 0.052 | 0.50 | -1.00 | -0.084 | -1.21 | -0.055 |
| ss | 1.05 | 1.08 | 1.75 | 0.205 | 2.05 | 0.110 | 0.89 | -0.02 | 0.116 | -0.01 | -0.097 |
| ss | 1.30 | 1.29 | 0.18 | 0.078 | 0.13 | 0.198 | 1.27 | 1.29 | 0.076 | 1.11 | -0.176 |
| ff | 0.80 | 0.40 | -0.87 | -0.100 | -1.04 | 0.188 | 0.41 | -0.81 | -0.084 | -0.95 | -0.189 |
| ff | 1.05 | 0.85 | -1.07 | -0.130 | -1.28 | 0.178 | 0.92 | -0.06 | 0.083 | -0.07 | -0.172 |
| ff | 1.30 | 1.39 | -0.38 | 0.123 | -0.47 | 0.234 | 1.42 | 0.96 | 0.159 | 1.13 | -0.206 |
| sf_hot | 0.80 | 0.45 | -0.53 | 0.051 | -0.63 | 0.054 | 0.38 | -1.16 | -0.100 | -1.37 | -0.058 |
| sf_hot | 1.05 | 0.87 | 0.65 | 0.136 | 0.76 | 0.100 | 0.77 | -0.24 | 0.084 | -0.27 | -0.101 |
| sf_hot | 1.30 | 1.17 | 0.22 | 0.045 | 0.13 | 0.187 | 1.16 | 1.11 | 0.043 | 0.83 | -0.172 |
| fs_hot | 0.80 | 0.96 | -0.69 | 0.105 | -0.84 | 0.004 | 0.94 | -0.36 | 0.086 | -0.43 | -0.005 |
| fs_hot | 1.05 | 1.45 | 1.07 | 0.213 | 1.25 | 0.099 | 1.34 | 0.84 | 0.168 | 0.99 | -0.075 |
| fs_hot | 1.30 | 1.62 | -0.79 | 0.082 | -0.74 | 0.214 | 1.72 | 2.03 | 0.107 | 1.80 | -0.198 |

Every vreg area is within 2.1 mV·ns, against 90.5 mV·ns before, and every charge left within 0.24 fC. vreg moved at most 14 uV (fs_hot) over the window in the runs where fast stays put.

## Model on the former and the mended filter

`signoff sim signoff/dorac.toml model --corner X -j 1`, model with parameters from the block decks and the extracted ring. On 08fdbb2 the filter is the former one and the model carries the split; on e7a2117 both are mended.

| Figure | tt former | ss former | ff former | tt mended | ss mended | ff mended |
|---|---|---|---|---|---|---|
| `fast_switch_kick_ps` | 115.1 | 145.1 | 115.2 | 0.52 | 2.17 | 2.66 |
| relock over N (us) | 0.74 to 2.32 | 2.36 to 2.38 | 0.68 to 0.76 | 0.72 to 0.90 | 0.74 to 1.24 | 0.68 to 0.76 |
| `relock_stale` (us) | 2.32 | 2.38 | 1.20 | 1.44 | 1.98 | 1.20 |

On the former filter the model bench relocks 2.365 us after the wake pin at ss and N = 16, within 1 % of the transistor run above.

## Whole loop on the mended filter

`signoff sim signoff/sweeps/relock.toml relock_ready --corner X -j 1`, transistors (extracted ring, the other blocks schematic) with bias and pump held on through standby, model from the same start. On 44b8c2b the filter is the former one with the present model, on 5856342 both are mended.

| Figure | ss former | tt mended | ss mended |
|---|---|---|---|
| relock from the wake pin, transistors (us) | 2.38 | 1.40 | 0.94 |
| relock from the wake pin, model (us) | 2.38 | 0.84 | 1.20 |
| largest error over the fast lock's last two cycles, transistors and model (ps) | 14.0, 20.7 | 2.2, 2.1 | 15.3, 20.6 |
| largest error from the fast lock's end, transistors and model (ps) | 127.2, 126.7 | 25.7, 15.4 | 44.2, 45.8 |

On the former filter the model now follows the transistors through the switch-back and reads the same relock. On the mended filter the switch-back stays within 44 ps on both, and the relock is set by the acquisition during the fast lock. There the transistors' error peaks at 10.1 ns (tt) and 3.16 ns (ss) against the model's 0.68 and 0.81 ns, so the agreement rows miss (40 % at tt, 27.7 % at ss, pending `relock_ready_agreement`). Woken as the logic is built, the loop does not relock at ss (note "Wake as built: the pump is not biased at the release").
