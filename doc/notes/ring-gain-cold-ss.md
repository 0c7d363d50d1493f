# Ring: normalised gain above 1.5 per volt at ss and -40 C

## Seen

On the extracted ring the ring bench gives a normalised gain of 1.57 per volt at 800 MHz at ss, -40 C and 1.71 V, against 1.5 (`signoff sim CONFIG ring --corner ss_cold`, a scratch configuration that adds the crossing). The point is band 0 at vctrl 1.043 V, where vreg is about 1.25 V. At the three signed corners the gain is 1.34, 1.07 and 1.43 per volt, and at ff, 125 C and 1.71 V it is 0.98.

## Cause

Not measured. The cold ring is fast, so 800 MHz falls in band 0 low in the window, and the lvt thresholds are highest at -40 C, so the inverters there run closest to threshold, where the delay depends most on vreg. The 1.2 um series resistors, shortened so that the drawn ring reaches 800 MHz at ss and 125 C, carry less of the delay than the 2 um ones did, which raises the gain everywhere.

## Fix

None yet. The crossing is listed under `crossings` in `signoff/pending`. A band bank with larger steps at the fast end could move 800 MHz into band 1 at this crossing, nearer the middle of the window.
