# Regulator: first cut too slow and gain below 0.9

The first regulator had a 80 uA tail, a mirror ratio of 40 between the pass device and its diode, and a cascode bias diode of W 0.42 um and L 2 um. With the ring as load at tt it reached a follower gain of 0.895 and a 10 to 90 % rise time of 32 ns (about 11 MHz).

The cascode bias diode could not carry its 10 uA and pulled the cascode gate line to 0.2 V, so both cascodes sat in triode. The loop gain bandwidth, gm of the pair times the mirror ratio over the 300 pF, was also about three times too low.

The bias diode is now W 1.4 um, L 1 um, the tail is 240 uA, the fold sources give 140 uA each, and the pass device (W 140 um) is 60 times its diode. A 100 uA bleed on vreg keeps the pass device out of weak inversion at the slowest band. A resistor from pgate to the rail was also tried to hold the gate pole at light load, and it was dropped because it halved the bandwidth. At tt with the ring running, the follower gain is 0.966, the bandwidth is 51 MHz and the rail rejection at 80 MHz is -46 dB.
