# Bias: start-up device held on, then current set by the PMOS

In the first cut the three outputs gave 3 uA each. The start-up pull-up (pfet_01v8, W 0.42 um, L 8 um) was stronger than the sense NMOS (W 1 um, L 0.5 um), so the start-up node stayed high and the kick transistor kept the PMOS gate line at 0.61 V.

With a weaker pull-up (L 20 um) and a wider sense NMOS (W 4 um) the start-up released, but the current then ran to 30 uA per branch and barely depended on RS. RS was a res_high_po of W 1.41 um and L 12 um (about 3 kOhm), far below the roughly 9 kOhm that 10 uA needs with a 4:1 NMOS ratio, so the loop was limited by the PMOS mirror in triode. The PMOS were pfet_01v8 and needed 1.34 V of gate drive.

RS is now res_high_po W 0.35 um, L 8 um, and the mirror uses pfet_01v8_lvt (W 4 um, L 2 um). The outputs give 10.4 uA at tt, 13.4 uA at ss and 8.2 uA at ff into a diode-connected nfet_01v8 (W 2 um, L 1 um). The current rises within 30 ns of en at every corner, and the cell draws 52 uA (0.094 mW) at tt.
