# Regulator: low follower gain at ff, 125 C and 1.71 V

At the crossing of ff, 125 C and 1.71 V the ring bench ran to its end, but the regulator no longer tracked 1.2 times vctrl. The follower gain near 1.05 V was 0.967 against 1.15 to 1.17 at tt, ss and ff, the step bandwidth was 14.5 MHz, the 80 MHz rejection was -43.0 dB, and vreg sat 72 mV above 1.2 vctrl at 0.80 V and 37 mV below it at 1.30 V. This run had the 320 uA tail and 190 uA fold sources.

The likely cause is the fold. The cascode gate vpc is one weak PMOS diode below the rail, so the fold sources keep only about 0.3 V across them, and at 1.71 V and 125 C with 190 uA each they are pushed toward triode. The fold current then depends on the output level, which lowers the gain of the amplifier. The range rows still hold at this crossing, and the slower vreg even lowers the band overlap there (22 to 37 %).

A larger cascode headroom (a weaker vpc diode or a lower fold current with the tail) must be checked at this crossing and at ss before the follower offset can be called small there.
