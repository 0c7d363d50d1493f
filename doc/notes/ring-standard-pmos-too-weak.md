# Ring: standard PMOS too weak on vreg

The first ring used pfet_01v8 at L 0.3 um. On a 1.0 V vreg the ring started only after several nanoseconds, ran below 100 MHz and drew 0.2 uA at 0.8 V. A single pfet_01v8 (W 4 um, L 0.3 um) conducts 6.4 uA at 1.0 V source-gate and 0.5 V source-drain at tt, against 84 uA for the nfet_01v8 of half the width.

The threshold of pfet_01v8 is close to 1 V, so the pull-up is almost off over the whole vctrl window (0.80 to 1.30 V). Every PMOS in the ring now uses pfet_01v8_lvt at its minimum length of 0.35 um, which conducts 114 uA at the same bias, and the NMOS uses nfet_01v8_lvt at L 0.3 um. The same fix was needed in the bias mirror and in the regulator.
