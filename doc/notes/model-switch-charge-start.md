# Fast-lock switch charge carried on C1 alone

## Seen

A transistor run of the whole loop through a wake at ss (extracted ring, the other blocks schematic, N = 16 in resonant mode with band 0, DAC code 50 and pump code 7, fast lock on) relocked 2.38 us after the wake pin. Just before the fast lock ended the error was +18 ps, and over the four cycles after the switch-back it read -74, -125, -124 and -108 ps. The model bench at ss on 2d79aed read relock 0.74 to 1.24 us and at most 56.3 ps after the switch-back (note "Fast lock for the relock").

## Cause

The model applied one charge to C1 at the switch-back, the filter's charge after the opening less that of a held run (0.027 fC at tt, 0.040 fC at ss). That total is nearly zero because the switch moves charge between the filter's nodes. On the filter alone at 1.05 V the opening leaves +19.4 fC on vctrl and -19.4 fC on C1 at tt, and +19.6 and -19.5 fC at ss. On C2 that is a pulse of about 9 mV that relaxes into C1 within about 8 ns. The regulator passes it to the ring, which moves the fb edges early by some 100 ps. A charge on C1 moves vctrl by q/(C1 + C2), a few microvolts, so the model saw no kick.

## Fix

The model carries the charge that each edge of the switch leaves on vctrl and on C1, as tables against vctrl. The closing is applied at the release and the opening at the switch-back, as steps of both node voltages (document "Loop model", section Fast lock). The bench recovers the vctrl share from the area of vctrl's departure from its final value, which it checks on known charges.

## Result

`signoff sim signoff/dorac.toml model --corner X -j 1` on 08fdbb2 (model, parameters from the block decks and the extracted ring, lpf schematic as it stands):

| Figure | tt | ss | ff |
|---|---|---|---|
| kick of the opening over N (ps) | -104.8 to -115.1 | -114.4 to -145.1 | -101.9 to -115.2 |
| kick of the opening at N = 16 (ps) | -104.9 | -125.2 | -106.6 |
| largest error after the switch-back over N (ps) | 95.2 to 102.8 | 126.4 to 141.0 | 79.3 to 86.8 |
| relock over N (us) | 0.74 to 2.32 | 2.36 to 2.38 | 0.68 to 0.76 |
| relock at N = 16 (us) | 0.90 | 2.365 | 0.72 |
| relock_stale (us) | 2.32 | 2.38 | 1.20 |

At ss and N = 16 the model now relocks 2.365 us after the wake pin, within 1 % of the transistor run, with +29.9 ps before the switch-back and 135.1 ps after it. The first bench run on 3ede284 stopped at ss and ff in the kick of the closing at N = 13 to 16. A vctrl step of some 10 uV was settled against 1e-12 V on states near a volt and never got there because of rounding, so the kick is now advanced as the departure from the start.
