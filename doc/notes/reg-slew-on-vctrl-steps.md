# Regulator: vreg slews on large vctrl steps

In the first tuning run each vctrl level held for 12 ns and vreg reached only 1.264 V for a vctrl of 1.30 V, so the top of band 0 read 1432 MHz instead of 1482 MHz.

On a 100 mV step the input pair does not switch fully (the lower side still carries 102 of its 120 uA), the fold on the vin side empties and the diode current grows only from 18 to 32 uA. The pass current then rises by about 0.7 mA and vreg slews at about 4 mV/ns into the 300 pF. Small steps settle with a 3 ns time constant.

The loop filter moves vctrl far more slowly than this, so the regulator was left as it is. The bench now holds each level for 28 ns before reading the frequency over the next 15 ns. A faster large-signal response would need fold sources at least equal to the tail current.
