# Ring gain and band overlap at the crossings

## Seen

The ring bench on the extracted ring (`make crossings`) keeps the range rows at every crossing, but the normalised gain misses at ss_cold and the largest band overlap misses at three crossings.

| Crossing | fmin (MHz) | fmax (MHz) | Least overlap (%) | Largest overlap (%) | Gain at 800 MHz (1/V) | Band at 800 MHz |
|---|---|---|---|---|---|---|
| ss_cold | 128.7 | 1036 | 64.8 | 92.6 | 1.575 | 0 |
| ff_hot_low | 323.2 | 1294 | 27.6 | 41.5 | 0.979 | 2 |
| ss_low_rc | 206.4 | 1068 | 50.2 | 69.7 | 1.321 | 0 |
| ff_high_rc | 209.9 | 1268 | 34.9 | 59.2 | 1.377 | 1 |

The limits are 1.5 per volt for the gain and 50 % for the largest overlap.

## Cause

The gain at ss_cold is the case of `ring-gain-cold-ss.md`, now on the make target's run with the same figure. At the cold ss crossing 800 MHz falls in band 0 low in the vctrl window, and band 7 spans 128.7 to 392.1 MHz, about 3 to 1, so its overlap with band 6 reaches 92.6 %. The largest overlap misses at the signed corners too (65.6 to 69.3 %), for the reason given in `ring-band-overlap-above-half.md`, and of the crossings only ss_cold widens it much.

## Fix

Not mended yet. The gain at ss_cold is listed as `crossing_kvco_norm` in `signoff/pending`, and the overlap stays under its own row there. The remedies in view are those of the two notes named above.

## After the band gates moved onto vreg

With the bank switched at its upper plate and every band gate driven from vreg, the ring bench at ss_cold reads a normalised gain of 1.38 per volt in band 0 at vctrl 1.110 V (`signoff sim signoff/sweeps/crossings.toml ring --corner ss_cold`, extracted ring), so the gain row is met there and `crossing_kvco_norm` is no longer listed (`ring-band-gates-on-vreg.md`). The overlap still misses at that crossing (88.6 %) and stays under `crossing_band_overlap_max`. `doc/crossings.md` keeps the former bank's figures until `make crossings` runs again.
