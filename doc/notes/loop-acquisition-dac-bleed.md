# Acquisition slowed by the dac's switch-off

## Seen

The whole transistor loop from presets at N = 16 (`make loop-whole` on 162856d, every block as transistors with the extracted ring, 150 reference cycles) stays within 100 ps of zero from cycle 57 at tt and 40 at ff, where the model fed the same start gave 44 and 30. The undershoot was -883 ps at tt against -616 ps. The filter's two nodes, saved in the run, show a current into C1 that no block of the model carries. It is read from C1's charge less the current through R in the quiet part of each reference cycle (5 to 18 ns after the reference edge).

| Cycle | time after the dac's switch-off (ns) | current into C1 (nA) |
|---|---|---|
| 0 | about 0 to 15 | 1045 |
| 3 | 60 | 600 |
| 10 | 200 | 234 |
| 30 | 600 | 84 |
| 80 | 1600 | 32 |
| 140 | 2800 | 18 |

## Cause

When `dac_en` falls, `dacout` rises to 1.874 V at tt, above the 1.8 V rail, and the floating string then holds it there. The preset switches on C1 are low-threshold devices of 150 and 300 um, and with `dacout` 0.87 V above C1 the pfet, whose gate sits at the rail, conducts below threshold into C1. A deck of the filter and the dac alone, with the preset released at 60 ns and the dac switched off 20 ns later as the loop bench switches them (`characterise.bleed`, model bench), gives the same current: 1.44 uA at 14 ns after the switch-off, 405 nA at 113 ns, 57 nA at 905 ns and 19 nA at 2.76 us, 259 fC in 3 us, or 2.2 mV on C1. The current halves each time the time from the switch-off doubles, so it never settles within a lock row's window.

The charge goes into C1 and not through R, so it adds only to the integral path. In the first cycles it helps the UP correction a little, and once the error has crossed zero it holds the frequency up against every DN correction. The undershoot grows and the recovery from it slows. Near the end of the run it still puts 0.36 fC into the filter each cycle, which the loop balances with a DN offset of about 8 ps at tt.

The logic switches the dac off on the same reference edge that releases the preset and the dividers (CLOSE), so every cold start and every wake carries the same bleed.

## Fix

In the model: the bleed is measured at the N = 16 dac code on the model bench at each corner and flows into C1 from the dac's switch-off (`bleed_time_s`, `bleed_a`), in the whole-loop comparison 20 ns after the preset release as in the transistor deck, and in the relock from the release. The model bench prints `dacout_peak_v`, `bleed_100ns_na`, `bleed_1us_na` and `bleed_charge_fc`.

| Corner | dacout peak (V) | bleed at 100 ns (nA) | at 1 us (nA) | charge in 3 us (fC) |
|---|---|---|---|---|
| tt | 1.874 | 476 | 54 | 259 |
| ss | 1.754 | 813 | 70 | 424 |
| ff | 2.023 | 443 | 41 | 242 |

The figures come from `signoff sim signoff/dorac.toml model --corner X` on f04ebb1 (tt) and e7d72f0 (ss, ff).

The circuit itself is not changed here. Holding `dacout` at the filter's level while the dac is off, or ending the string's switch-off below the rail, would remove the bleed and with it a frequency drift of about 2.5 MHz over the first 3 us at tt.

With both corrections the model stays within 100 ps from cycle 53, 77 and 37 at tt, ss and ff, against the transistors' 57, 85 and 40 (document "Whole transistor loop from presets").

## Tried

The code switches were driven by inverters in place of the nand gates with `dac_en`, so that switching the dac off would leave the string's nodes where they were, on a copy of the netlisted cells in the release deck at tt (code 25). The string then rose to the rail (1.800 V), because the code switches' pfets tie their nodes to the supply itself and only the string's top and bottom are switched, and the current into the filter grew to 158 nA at 1 us and stayed there (458 fC in 3 us against 253 fC). A dac that holds its output when it is switched off needs the code switches' pfets on the switched top of the string as well.

