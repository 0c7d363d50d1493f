# Ring: band overlap above 50 % at the slow end of the bank

The re-plan aimed at 10 to 50 % overlap between successive band codes and a normalised gain of 1.5 per volt or less at 800 MHz. The gain aim is met, but the slowest pairs of bands still overlap by more than half.

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | series res_high_po of about 1.4 kOhm between each inverter and its load node, regulator at unity gain | ring alone on a fixed supply at tt: band 0 spans 2.2 to 2.4 to 1 over 0.78 to 1.28 V, top at 1.0 to 1.4 GHz |
| 2 | as 1, plus a second, quarter-size input pair in the regulator against a 1.24 V reference, aiming at vreg = 0.95 vctrl + 0.34 V | ring bench at tt: vreg 1.02 to 1.55 V, slope 1.06, bands span 1.67 (band 0) to 2.0 to 1 |
| 3 | as 1, with a one-over-five feedback divider (vreg = 1.2 vctrl) and no second pair | ring bench at tt: overlap 37.8 to 63.1 %, normalised gain 1.44 per volt |

In attempt 1 the frequency still rises by about 2.9 per volt between 0.78 and 0.93 V, because half of vreg is then close to the lvt thresholds and each inverter barely conducts while its input ramps through mid-rail. Running the ring higher is what flattens it, and attempt 3 keeps that with a plain resistor ratio.

Attempt 2 was dropped. The reference pair sees 0.3 V or more between its gates over most of the window, so it is saturated and acts as a fixed current injected into the fold. The offset it gives is set by that current and the main pair's gm, not by a ratio, and the slope came out above one.

In the final state (attempt 3 with a 320 uA regulator tail) the ring bench gives a normalised gain of 1.43, 1.21 and 1.48 per volt at tt, ss and ff, and an overlap of 40.3 to 65.5 % (tt), 38.9 to 64.4 % (ss) and 38.5 to 62.4 % (ff). At ff, 125 C and 1.71 V, where the regulator's gain is low, the overlap is 22.2 to 36.7 %.

## Cause

With a binary bank of unit C the step between codes 6 and 7 is (1 + 7x) / (1 + 6x) for a bank unit x of the fixed load, so it can never exceed 7/6. The slow bands of this ring span about 2 to 1 over the vctrl window (their edges are slow, which adds supply sensitivity), so their overlap is at least 2 (2.0 - 1.1) / 3.1, near 58 %. Widening the bank unit mostly shrinks the overlap of the fast pairs, which is already the smaller one.

## Next step

Overlap within 50 % needs either each slow band to span 1.8 to 1 or less, or steps that grow with the code. A 3-to-7 thermometer decoder on vreg with increments of about 1.35 times the load before them would hold 10 to 50 % for bands that span 1.5 to 2.2 to 1, at the cost of a slowest band near 70 MHz at ss and longer read windows in the ring bench.
