# Preset release moves vctrl

When preset falls, the channel charge of the switch on C1 is shared between `dacout` and C1. Its PMOS (pfet_01v8_lvt, L=0.35) holds more channel charge than its NMOS near the top of the window, so the release lifts vctrl.

| switch on C1 (NMOS/PMOS, um) | dummies | vctrl step after release at 0.76 of 1.71 V |
|---|---|---|
| 100/200 | none | +2.0 mV |
| 100/200 | half-size | +0.9 mV |
| 150/300 | half-size | +1.6 mV |

## Fix

Half-size dummies (S and D both on C1, driven by the opposite phase) take up about half of the released charge. The switch on vctrl is small (2/4 um) because C2 also settles through R in about 8 ns. The step that remains depends on the level, because the NMOS and PMOS charges cancel only near mid-rail, and 1.7 mV is about 2.5 MHz of ring frequency, which the loop removes after release.

With the final sizes and a stronger internal inverter for the complement, the step at code 63 reads +1.3 mV at tt (1.80 V), +1.1 mV at ss (1.71 V, 125 C) and +1.7 mV at ff (1.89 V, -40 C).
