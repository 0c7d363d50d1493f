# Regulator: vreg high with the ring stopped

With the ring stopped, vreg idled near 1.62 V. The pass device only sources current, and the 100 uA bleed is the only other load, so after the ring starts vreg fell at the pace of the ring current (about 4 mV/ns). At fs and at ff, 125 C and 1.71 V the ring bench stepped vctrl before vreg had settled, and at that crossing vreg settled 64 mV above vctrl, so the slowest band ran at 469 MHz.

Two sinks now hold vreg down. A pull-down in the ring (nfet_01v8, W 1 um, L 0.15 um, gate on the complement of en made on vreg) draws about 0.3 mA while the ring is stopped, so the operating point and a restart begin near the regulated level. The regulator's feedback divider (six res_high_po units of W 0.35 um, L 3.5 um, about 25 kOhm in all) draws 40 to 60 uA at all times, on top of the 100 uA bleed, which keeps the follower offset small when the ring load is light.

The ring bench prints the follower offset as vreg minus 1.2 times vctrl in the slowest band at vctrl 0.80 V, the lightest ring load it sees. It is 12.5 mV at tt, 26.5 mV at ss and 9.2 mV at ff. At ff, 125 C and 1.71 V the operating point with the ring stopped now puts vreg at 1.061 V instead of near the rail, and the bench runs to its end, but the offset there is 72.5 mV because the amplifier itself loses gain at that crossing (see "Regulator: low follower gain at ff, 125 C and 1.71 V").
