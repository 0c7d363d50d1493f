# Pump bench drives the PFD as the core does

## Seen

The transistor loop settles with fb about 25 to 30 ps early at ss (pump code 8, vctrl 1.19 V), where the pump bench put the zero-charge offset at -11.9 ps and its own restart at zero error delivered +2.4 fC a comparison. The pump bench drove ref and fb from the same kit inverter on the logic rail and left the PFD's rail unloaded. In the core, ref comes from the logic's inverter, fb comes from divm's `dfrtp_2` and `clkbuf_4` on `vdiv` with the 20 fF of `cw_fb`, and `vdiv` also carries the dividers and the fb tap.

## Cause

The lock runs of the pump bench (b503623, schematic PFD, pump and filter) were repeated at the loop's own code and vctrl with the fb driver and the rail load changed one at a time, as `.venv/bin/python dev/pump_offset.py FOLDER CORNER CODE VCTRL [logic-fb] [bare-rail]` changes them. The first three rows keep the former bench's 20 fF on UP, DN, their complements and vctrl, and the last has the core's wire loads.

| fb driver | PFD rail | tt, code 4, 0.995 V (fC at 0 ps, offset) | ss, code 8, 1.19 V (fC at 0 ps, offset) |
|---|---|---|---|
| kit inverter on the logic rail | bare | -1.31, +16.6 ps | -0.20, +4.0 ps |
| divm's flip-flop and `clkbuf_4` on the PFD rail | bare | +0.19, -2.6 ps | +1.82, -28.1 ps |
| kit inverter on the logic rail | dividers' current | -1.25, +15.6 ps | -0.17, +3.6 ps |
| divm's flip-flop and `clkbuf_4`, core wire loads | dividers' current | +0.36, -6.6 ps | +1.80, -36.0 ps |

The fb driver explains the whole shift. With it the bench reads -36.0 ps at ss, against the loop's -25 to -30 ps. The dividers and the fb tap draw 57.6 µA from `vdiv` at tt (N = 16), which moves the offset by 1 ps or less.

The PFD's flip-flops time their clock from the edge they are given. At tt `ref` rises in 31 ps (10 to 90 %) and `fb` in 110 ps, and `qdn` follows `fb` 258.3 ps after its half-rail crossing where `qup` follows `ref` after 239.6 ps. DN therefore starts 18.7 ps late and UP is that much wider at zero offset.

## Fix

The bench now builds fb as the core does (`pump.fb_lines`: a `dfrtp_2` clocked through a kit inverter and a `clkbuf_4`, all on the PFD's rail, 20 fF on fb), sinks the dividers' and the fb tap's mean current from the PFD's rail (`pump.divider_rail_load`, the dividers bench's deck at N = 16), and takes the core's wire loads on UP, DN and vctrl. The fb offset is read at the PFD's inputs at half the supply, as the loop reads its phase error. The lock runs' own output points are too sparse on the edges to read a crossing to better than a few picoseconds, so a short deck of the PFD and its drivers at a 5 ps step (`pump.input_skew`) first measures the drivers' skew, and the lock runs place fb by it. divm's flip-flop is held clear until `arm` rises, because left to the operating point it started set at fs and -40 °C and dropped the first fb edge, and every lock run now fails when an fb edge does not follow each ref edge. The model's charge table comes from the same lock runs.

The extra decks and the larger lock decks raised the bench's CPU at fs_hot from 215 s (57c3ae5) to 349 s (ae673f6) on one machine, with other jobs running beside both.

## Tried

Matched buffers at both PFD inputs, inside the PFD, left the charge at zero offset where it was (tt, code 4 and 1.05 V: +0.93 fC with `clkbuf_2`, +1.13 fC with `clkinv_1` and `clkinv_2`, against +0.87 fC without), because the first stage's delay follows its input edge in the same way. A `clkbuf_16` as divm's output buffer, tried on the bench alone, moved the offset to 0.0 ps at tt, -28.5 ps at ss and +22.6 ps at ff (against -16.9, -57.1 and +8.4 ps with `clkbuf_4`). It was not taken, because divm's output stage is the dividers' and the loop's as well.
