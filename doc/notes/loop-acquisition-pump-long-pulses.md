# Pump charge for long pulses

## Seen

The model's charge table comes from the pump bench's lock runs at -50, -10, 0, 10 and 50 ps, and beyond them the model assumed ideal pulses of the pump's static currents. In the whole transistor loop at tt (`make loop-whole` on 162856d) the filter's charge rises at 39 uA during the first UP pulses of 2 ns, against the 44.5 uA that pump code 4 gives at vctrl 1.05 V.

## Measured

The pump bench's lock deck (PFD, pump and filter, pump code 4 at vctrl 0.995 V) was run with fb at a fixed offset for four reference cycles, and the charge of the last three read from the filter (`signoff sim signoff/sweeps/loop_whole.toml acquisition --corner tt` on e7d72f0). Ratio is the charge against ideal pulses of the static currents.

| fb offset (ns) | charge (fC) | ratio | UP width (ps) | DN width (ps) |
|---|---|---|---|---|
| -2 | -77.0 | 0.861 | 245 | 2269 |
| -1 | -39.1 | 0.873 | 246 | 1269 |
| -0.5 | -21.0 | 0.935 | 246 | 770 |
| 0.5 | 20.2 | 0.913 | 771 | 247 |
| 1 | 37.9 | 0.856 | 1269 | 248 |
| 2 | 74.8 | 0.843 | 2269 | 249 |

The pump delivers 14 to 16 % less than its static current in pulses of 1 to 2 ns, and the shortfall grows with the width. At ss (pump code 7, vctrl 1.182 V, same bench) the ratio is 0.866, 0.816 and 0.794 for UP pulses of 0.5, 1 and 2 ns and 0.813, 0.807 and 0.820 for DN, with the short pulse at 306 to 316 ps (on acf5a21). At ff (on 59f4a53) the ratios are 0.848, 0.825 and 0.833 for UP and 0.923, 0.874 and 0.874 for DN, with the short pulse at 163 to 173 ps. The PFD is not the cause: the long pulse is the offset plus 269 ps and the short one stays at 245 to 249 ps at every offset, so the reset does not change with the error.

## Fix

The model's charge table now holds lock runs at -2 and +2 ns as well (`characterise.with_long_pulses`), and the model interpolates the difference between the table and ideal pulses of the static currents between 50 ps and 2 ns. Through an acquisition's own sequence of offsets, from 1.61 ns down through zero to -310 ps, the deck and the model then agree to within 1.6 fC in every cycle (same run, `sequence_K_charge_fc` against `sequence_K_model_fc`); at 0.5 and 1 ns, which the table does not hold, the model is within 1.3 and 0.4 fC at tt and 1.3 and 0.8 fC at ss, and through the sequence at ss within 1.7 fC.

The two runs add to every charge table that the model bench measures (the N = 16 code and each code that a relock uses), and to the loop bench's table. The model bench prints the ratios as `pump_long_up_2ns_ratio` and `pump_long_dn_2ns_ratio`.

| Corner | UP ratio at 2 ns | DN ratio at 2 ns |
|---|---|---|
| tt | 0.843 | 0.861 |
| ss | 0.794 | 0.820 |
| ff | 0.833 | 0.874 |

The ratios come from `signoff sim signoff/dorac.toml model --corner X` on f04ebb1 (tt) and e7d72f0 (ss, ff). The two runs cost about 6 s of CPU each at ss, so the model bench grows by about 1 CPU-minute at ss (five tables) and less at tt and ff, and the loop bench by about 12 s a corner: about 2 to 3 CPU-minutes of CI in all.
