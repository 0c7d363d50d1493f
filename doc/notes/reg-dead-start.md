# Regulator held at 0 V after its enable

## Seen

At ss, 1.71 V and -40 C the wake deck's ring started 218.5 ns after its enable, 1.5 ns inside the 11 reference cycles (220 ns) after which the logic starts the sector buffer in resonant mode (`make crossings` on 082e3f2, model bench, extracted ring with the schematic bias and regulator). vreg stayed at 0 V for about 110 ns of that.

## Cause

The wake deck was run alone at band 0 and DAC code 49 on the ss_cold models, with the internal nodes of the bias and the regulator saved (schematic bias and regulator, extracted ring). The start then read 235.0 ns, and vreg left 0 V 119 ns after the enable. Four steps follow one another before pgate can fall.

| Step | Time after the enable (ns) | Cause |
|---|---|---|
| bias cell starts | 40 to 60 | the start-up kick releases with vn still low, and the core then climbs to its current on its own loop |
| regulator's `ibias` reaches 0.72 V | 100 | 94 um2 of mirror gates (about 1.2 pF) charged by 13 uA |
| vpb falls from 1.5 V to 0.75 V | 120 | 78 um2 of fold-source gates charged by a 10 uA copy |
| pgate falls and the pass device turns on | 120 | follows vpb |

From there vreg rises with the pass device fully on, and in triode near the top, for another 115 ns.

## Fix

Every step was shortened, each device with its reason beside it in the schematic.

| Device | Before | After | Reason |
|---|---|---|---|
| bias MPS1 | W 0.42, L 10 | W 0.42, L 2 | pull-up of about 5 uA holds the kick on until vn is near its level |
| bias MNS3 | W 1, L 0.5 | W 4, L 0.5 | stronger kick |
| bias MP4 | mult 1 | mult 4 | 40 uA into the regulator |
| reg MNB, MNT, MNS, MBL, MNPB, MNPC | W 2, L 1 | W 1, L 0.5 | a quarter of the gate load on `ibias` |
| reg MNB, MNPB, MPB | mult 1 | mult 4 | 40 uA reference, 40 uA into the fold bias diode |

Every current ratio is kept (tail 320 uA, fold sources 190 uA, pgate standing current 20 uA, bleed 100 uA), and the bias and regulator draw 60 uA more. The same alone deck read 173.9 ns at ss_cold, with vreg leaving 0 V at 46 ns. The stronger kick alone gave 204.4 ns, and the short mirrors on the 10 uA reference 178.6 ns. A 4x reference with the L 1 mirrors gave 185.8 ns, because the larger MP4 slows the bias cell's start.

The model bench then read 157.6 ns at ss_cold (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold --samples 0 -j 1` on 167af81, 28.4 % of the count left) and 101.5 ns at tt (`signoff sim signoff/dorac.toml model --corner tt -j 1`, 146.1 ns before). The delays at every corner are in the logic document's section on start-up and calibration.

## Cost

The regulator's noise rises with the shorter mirror devices. The regulator deck's vreg noise over 10 kHz to 25 MHz at tt went from 61.2 to 63.8 uV, and the bias cell's share fell from 17.1 to 13.8 uV. The model bench's jitter estimate at tt went from 4.22 to 4.37 ps (regulator share 3.08 to 3.32 ps) against 12 ps. The crossover and phase margin of the regulator loop moved by less than 1 %.

The ring bench at tt (`signoff sim signoff/dorac.toml ring --corner tt -j 1` on 167af81) reads a follower gain of 1.174 (1.165 before), a follower offset of 13.3 mV (12.0), a regulator bandwidth of 41.0 MHz (44.5, aim 30 or more), rail rejection at 80 MHz of -52.9 dB (-51.3), regulator power with the drop of 1.23 mW (1.16) and bias power of 0.160 mW (0.095). The bias power is now above the oscillator document's aim of 0.15 mW at tt, by the 30 uA of the regulator's reference and the start-up pull-up's 5 uA.

The wake bench alone takes 222 to 292 s of CPU a corner. It is not part of CI.

The rest of the ramp is set by the pass device, which at ss and -40 C has about 1.4 V of gate drive and little headroom at vreg near 1.4 V. Pulling pgate below the level that MD allows would shorten it further, but it needs a detector of the error and was not built.
