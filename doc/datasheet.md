# DORAC clock generator datasheet

## Design

DORAC is an integer-N, supply-regulated ring PLL on SKY130. It generates N times a 50 MHz reference, for every integer N from 8 to 16 (400 to 800 MHz), and drives one resonant-load clock sector. The divider takes its input from the sector grid, so the loop regulates the clock that the flip-flops receive.

```
 ref 50 MHz -> PFD -> CP -> LPF --vctrl--> REG --vreg--> RING -> LS -> SBUF -> grid (10 pF)
               ^  |    ^     ^                            ^                |   +- 2 coils - COILSW - 100 pF midrail
               |  near icp   DAC preset                  band          strong  local buffers
               |  ref_lost                                                 |
               +------ DIVM (/4..8) <- DIV23 (TSPC /2,/3) <- fb tap <------+
 BIAS (constant-gm) feeds CP and REG. VCLKF filters the rail for LS and the SBUF pre-drivers,
 VCPF the pump's rail and VDIVF the rail of the PFD, the dividers and the fb tap.
 CTRL (rtl/dorac_ctrl.sv, clocked by ref) sets every code and reads near, ref_lost and the fb count.
```

A tri-state PFD with a reset overlap drives a current-steering charge pump with a unity-gain replica buffer. The pump current is 7.5 uA times (2 + code) for a 4-bit code, set from VDD/4 across a resistor of the filter's own type. The second-order passive filter (R 4.0 kOhm, C1 114.5 pF, C2 2.0 pF) can be preset by a 6-bit R-2R DAC that spans 0.42 to 0.76 of the rail. The regulator, a folded-cascode error amplifier with a PMOS pass device and about 300 pF on its output, holds vreg at 1.2 times vctrl. The ring is three inverter stages on vreg with a 3-bit binary MIM bank on every stage, band 0 being the fastest. Each bank unit is switched at its upper plate, and every band and enable gate is driven by an inverter on vreg, so the 1.8 V rail reaches no ring node. An AC-coupled level shifter brings the ring's swing to vclk, the rail filtered by `vclkf`. The pump runs from a rail of its own through `vcpf` (67 Ohm and 1.5 nF, 100 ns), and the PFD, both dividers and the fb tap from a second one through `vdivf` (120 Ohm and 0.4 nF, 48 ns), so that the reference-rate comparisons do not sample the supply's ripple.

The feedback divider is a TSPC divide-by-2 that divides by 3 once on a swallow request, followed by a down-counter that reloads M from 4 to 8. N is 2M plus the odd bit. The control logic calibrates band, DAC code and pump code at start-up and places the loop's crossover near 1.9 MHz at every N.

The sector holds a 10 pF grid of kit MIM capacitors and local buffers. Two 14.6 nH coils tie the grid to a 99 pF midrail capacitor, each through its own NMOS switch. The coils are pi models of ideal elements and stay outside every drawn cell. The sector buffer belongs to the clock sector, as in Uniform-phase uniform-amplitude resonant-load global clock distributions (IEEE Journal of Solid-State Circuits, 2005), Section II, so PLL power excludes it.

The ring is drawn in Magic (`layout/ring.tcl`) and its extraction (capacitance only) replaces its schematic in every bench. Every other block is an xschem schematic simulated with junction areas and estimated wire loads. The PLL core, the sector and the top are SPICE netlists above the leaf cells.

## Modes

The logic selects the sector's mode from N.

| Mode | N | Output | coil_on | strong | Grid drive |
|---|---|---|---|---|---|
| resonant | 12 to 16 | 600 to 800 MHz | high | low | small stage, the coils resonate the grid |
| bypass | 8 to 11 | 400 to 550 MHz | low | high | strong leg, the coils are switched out and damped |
| standby | any | none | low | any | buffer stopped, grid held at ground, codes kept |

In resonant mode the coils cancel the grid's reactance, so the small stage only supplies the tank's loss. In bypass mode a 75 Ohm resistor across each coil, connected through a pass gate while the switches are open, damps the stub that the open switch leaves. A mode change stops the sector buffer for 12 reference cycles (240 ns) before any coil switch moves, so no coil current is interrupted, and the buffer restarts 12 cycles after the switches have moved.

## Operation

After reset the logic waits for the enable bit of the control register. It then powers the bias, regulator, ring, level shifter and pump with the DAC presetting the filter at code 32, and sets the coils for the mode of N. Calibration searches the band at code 32 by counting fb over 256 reference cycles, searches the DAC code in that band, reads the ring's gain over 16 codes and 1024 cycles, and chooses the pump code from that gain. The dividers are then released on a reference edge with the PFD disarmed, and lock is declared after 64 cycles of `near` and a window count of exactly 256. With the fast lock enabled, which is the reset state, the loop runs at a higher bandwidth for the first 100 reference cycles after every release (see Fast lock).

A standby request stops the pump and the sector buffer, opens the coil switches 12 cycles later and then turns off the regulator, ring and level shifter with every code kept. A wake, from the `wake` pin or control bit 2, powers the blocks and sets the coils with the stored codes on one reference edge and releases the dividers at most 280 ns (bypass mode) or 300 ns (resonant mode) after the pin, with no search. In resonant mode the sector buffer starts 220 ns after the ring with the strong leg off, at every start. A running sector is stopped with the control register's enable bit before `rst_n` is applied. `coil_on` drives only the sector's own coil switch gate driver, an input of about 6 fF, so any logic output can drive it. When the reference stops, the PFD turns the pump off by itself (`ref_lost`) so that vctrl holds the frequency, and the logic relocks from the DAC search when the reference returns. A loss of lock also relocks from the DAC search. The sequences and their timing are given in `doc/logic.md`.

## Pins

The analog top is the subcircuit `dorac` in `spice/dorac.spice`. Every control input is a 1.8 V logic level driven by the control logic.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference |
| arm | in | PFD arm, the PFD holds itself clear while it is low |
| en_bias, en_reg, en_ring, en_ls, en_cp | in | bias, regulator, ring, level shifter and pump enables |
| preset, dac_en | in | filter preset switches and DAC power |
| fast_lock | in | closes the filter's fast-lock switch, which lowers the filter resistance to R/sqrt(3) |
| code0 to code5 | in | DAC code |
| icp0 to icp3 | in | pump current code |
| band0 to band2 | in | ring band, band 0 the fastest |
| m0 to m2, odd | in | divider setting, N = 2M + odd with M = 8 coded as 0 |
| div_rstb | in | divider reset, active low |
| strong | in | strong leg of the sector buffer |
| en_sbuf | in | sector buffer run, low also gates the fb tap |
| coil_on | in | coil switches closed, through the sector's gate driver (about 6 fF) |
| near | out | neither UP nor DN outlasts the reset overlap by the near window |
| ref_lost | out | a second fb edge arrived with no reference edge between, the pump is off |
| fb | out | divider output to the PFD and the logic's counter |
| vctrl | analog | filter node, for observation only |
| vreg | analog | regulated ring supply, for observation only |
| grid | out | clock grid |
| vdd_cp | supply | pump, through its rail filter `vcpf` |
| vdd_div | supply | PFD, dividers and fb tap, through their rail filter `vdivf` |
| vdd_lpf, vdd_dac, vdd_bias, vdd_reg, vdd_vclkf | supply | 1.8 V supplies of the other PLL core cells |
| vdd_sbuf, vdd_sbuf_vclkf | supply | sector buffer and its pre-driver filter |
| vdd_coilsw, vdd_local | supply | coil switch keepers and damping gates, local buffers |
| vss | ground | common ground |

Each cell, or each filtered rail, has its own supply pin so that its current can be metered. In the product every supply pin is tied to the 1.8 V rail.

The control logic (`rtl/dorac_ctrl.sv`) has the ports below in addition to the outputs that drive the `dorac` pins of the same names (its 6-bit `code`, 4-bit `icp`, 3-bit `band` and 3-bit `m` buses drive the numbered pins).

| Port | Direction | Width | Function |
|---|---|---|---|
| ref | in | 1 | 50 MHz reference, the logic's clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released on ref; for power-up and a stopped sector only |
| fb, near, ref_lost | in | 1 each | from the `dorac` pins of the same names |
| wake | in | 1 | asynchronous wake request |
| addr, wdata, we | in | 4, 8, 1 | register write port, synchronous to ref |
| rdata | out | 8 | register read data, combinational from addr |

`ref` and `strong` are SystemVerilog keywords, so the RTL declares them as escaped identifiers. Their names in a netlist are unchanged.

## Registers

Every register is 8 bits wide on the port above.

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 standby request, 2 wake request, 3 retry, 4 code override, 5 mode override, 6 fast lock | 0x40 | read and write, bits 1 to 3 clear when taken |
| 1 | N | 4:0 N | 16 | read and write, a value outside 8 to 16 is refused and sets the N error flag |
| 2 | status | 3:0 state, 4 locked, 5 fail, 6 N error, 7 codes valid | 0x00 | read |
| 3 | band | 2:0 band | 4 | read and write |
| 4 | DAC code | 5:0 code | 32 | read and write |
| 5 | pump code | 3:0 icp | 8 | read and write |
| 6 | mode | 0 coil_on, 1 strong, 2 resonant when overridden, 3 mode override | 0x00 | read, bit 2 written |
| 7 | count low | 7:0 of the last window count | 0x00 | read |
| 8 | count high | 13:8 of the last window count | 0x00 | read |
| 9 | gain low | 7:0 of the gain count | 0x00 | read |
| 10 | gain high | 11:8 of the gain count | 0x00 | read |

The state codes are listed in `doc/logic.md`. The fast lock is enabled from reset. Every write to the control register sets or clears it with bit 6, so software that writes the register whole must keep bit 6 set to keep the mode (0x41 enables the PLL with the fast lock). With code override set, POWER goes straight to CLOSE with the band, DAC and pump codes as written. With mode override set, mode bit 2 selects resonant mode in place of N. A valid write of N restarts the sequence from POWER and clears the codes-valid flag.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply, every vdd pin | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 125 | C |
| reference frequency | | 50 | | MHz |
| N | 8 | | 16 | |
| output frequency | 400 | | 800 | MHz |

The sign-off corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). The benches feed the reference and every logic input through a kit buffer or inverter from a source with 50 ps edges.

## Electrical characteristics

The rows are the specification's limits and the project's own rows of `signoff/dorac.toml` and `signoff/ring.toml`. Where a row is printed for every N, or for every coil Q, the worst value is given. The loop bench's settling run has a behavioural oscillator and dividers, so the lock rows are transistors only for the PFD, pump, filter, DAC, bias and regulator. A row that is not met stands in `signoff/pending` with its best figure, its cause and the notes that record the attempts.

<!-- generated electrical -->
This table is generated by `.venv/bin/python doc/results.py build/signoff` from the clean-clone run of .ci/run on commit cef4666 (`signoff/dorac.toml` SIGNOFF OPEN, `signoff/ring.toml` SIGNOFF PASS). Each corner gives the worst value of the row at that corner. A figure that the run did not produce is shown as missing, and n/a marks a corner at which the row is not judged. A row held over mismatch samples is judged on the samples alone, and at the other corners the bench's nominal figure is shown as printed.

| Row | Set by | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| range_low | specification | at most 400 MHz | 203.3 | 157.9 | 278.9 | met | ring bench, extracted ring with the schematic regulator and level shifter |
| range_high | specification | at least 800 MHz | 1108 | 879.9 | 1396 | met | ring bench, extracted ring with the schematic regulator and level shifter |
| band_overlap | specification | at least 10 % | 52.27 | 47.48 | 54.02 | met | ring bench, extracted ring with the schematic regulator and level shifter |
| spur | specification | at most -35 dBc | -54.05 | -51.76 (nominal) | -55.9 (nominal) | met | pump bench, lock-run ripple of the PFD, pump, filter and DAC schematics through the gain of the extracted ring with the schematic regulator and level shifter, worst N, at tt the worst mismatch sample |
| buffer_current | specification | at most 80 % | 28.32 | 29.81 | 30.5 | met | sector bench, schematic, worst coil Q of 10 to 12 |
| buffer_current_stretch | specification | at most 50 % | 28.32 | 29.81 | 30.5 | met (stretch) | sector bench, schematic, worst coil Q of 10 to 12 |
| swing_resonant | specification | at least 90 % | 107 | 99.33 | 112.2 | met | sector bench, schematic, worst coil Q of 10 to 12 |
| swing_bypass | specification | at least 90 % | 98.74 | 90.99 | 101.8 | met | sector bench, schematic, worst coil Q of 10 to 12 |
| bandwidth_low | specification | at least 1.5 MHz | 1.742 | 1.741 | 1.78 | met | model bench, model, worst N |
| bandwidth_high | specification | at most 3 MHz | 2.031 | 2.05 | 2.023 | met | model bench, model, worst N |
| phase_margin | specification | at least 55 deg | 60.6 | 59.59 | 59.88 | met | model bench, model, worst N |
| relock | specification | at most 2 us | 0.9004 | 1.241 | 0.7601 | met | model bench, model, worst N |
| relock_stretch | specification | at most 1 us | 0.9004 | 1.241 | 0.7601 | missed (stretch) | model bench, model, worst N |
| jitter | specification | at most 12 ps | 4.374 | 4.083 | 3.4 | met | model bench, model estimate from .noise and the ring's impulse sensitivity |
| lock_typical | specification | at most 100 ps | 18.96 | n/a | n/a | met | loop bench settling run, behavioural oscillator and dividers fitted to the extracted ring, the other blocks schematic |
| lock | specification | at most 100 ps | 18.96 | 68.27 | 5.219 | met | loop bench settling run, behavioural oscillator and dividers fitted to the extracted ring, the other blocks schematic |
| model_agreement | specification | at most 20 % | 4.654 | 3.936 | 1.126 | met | loop bench step run, extracted ring, the other blocks schematic, against the model |
| deterministic_jitter | specification | at most 10 ps | 5.326 | 7.687 | 3.697 | met | loop bench ripple run, extracted ring, the other blocks schematic |
| power | specification | at most 14 mW | 2.725 | n/a | n/a | met | loop bench ripple-free control run, extracted ring, the other blocks schematic, 5.495 mW at tt with the control logic's estimated 2.77 mW |
| logic_bench | specification | at most 0 | 0 | n/a | n/a | met | logic bench, RTL around the model |
| logic_reset | specification | at most 0 | 0 | n/a | n/a | met | logic bench reset test, RTL |
| setup_slow | specification | at least 0 ns | 3.149 | n/a | n/a | met | flow bench, routed logic |
| hold_slow | specification | at least 0 ns | 0.222 | n/a | n/a | met | flow bench, routed logic |
| setup_fast | specification | at least 0 ns | 3.793 | n/a | n/a | met | flow bench, routed logic |
| hold_fast | specification | at least 0 ns | 0.112 | n/a | n/a | met | flow bench, routed logic |
| routing | specification | at most 0 | 0 | n/a | n/a | met | flow bench, routed logic |
| loop_count | project | exactly 0 | 0 | 0 | 0 | met | loop bench step run, extracted ring, the other blocks schematic |
| loop_correction | project | at least 1 | 1 | 1 | 1 | met | loop bench step run, extracted ring, the other blocks schematic |
| ripple_free_jitter | project | at most 1 ps | 1.08 | 1.74 | 0.3774 | pending | loop bench ripple-free control run, extracted ring, the other blocks schematic |
| swing_resonant_600 | project | at least 90 % | 114 | 108.4 | 118.2 | met | sector bench, schematic |
| swing_resonant_800 | project | at least 90 % | 99.53 | 90.3 | 106 | met | sector bench, schematic |
| static_offset | project | -10 to 10 ps | -16.54 | -46.69 | 8.446 | pending | pump bench charge runs, PFD, pump, filter and DAC schematics with divm's fb stage and the dividers' load on the PFD's rail, no ring |
| sector_edge_shift | project | at most 5.5 ps | 2.851 | 3.911 | 2.234 | met | sector bench, schematic |
| sector_edge_shift_drivers | project | at most 1.5 ps | 1.037 | 1.178 | 0.8499 | met | sector bench, schematic |
| sector_edge_drift | project | at most 0.1 ps/ns | 0.007122 | 0.04519 | 0.0006877 | met | sector bench, schematic |
| vclk_drop_bypass | project | at most 200 mV | 111.3 | 124.2 | 99.69 | met | sector bench, schematic |
| tap_quiet_stopped | project | exactly 0 | 0 | 0 | 0 | met | sector bench, schematic |
| grid_held_standby | project | at most 0.1 V | 0.0001017 | 0.005838 | 6.779e-06 | met | sector bench, schematic |
| coil_current_open | project | at most 1 mA | 0.4548 | 0.3177 | 0.6167 | met | sector bench, schematic |
| logic_reset_values | project | at most 0 | 0 | n/a | n/a | met | logic bench reset test, RTL |
| ref_lost_delay | project | 0 to 20000 ps | 641.9 | 868.4 | 501.9 | met | dividers bench, schematic with no ring |
| ref_lost_up_level | project | -10 to 10 % | 8.316e-06 | 1.145e-05 | 6.302e-06 | met | dividers bench, schematic with no ring |
| ref_lost_dn_level | project | -10 to 10 % | 4.701e-05 | 5.932e-05 | 5.107e-05 | met | dividers bench, schematic with no ring |
| divider_count | project | exactly 0 | 0 | 0 | 0 | met | dividers bench, schematic with no ring |
| divider_speed_margin | project | at least 0 MHz | 348.3 | 264.5 | 454.1 | met | dividers bench, divider schematics against the fastest frequency of the extracted ring with the schematic regulator and level shifter |
| band_overlap_max | project | at most 50 % | 69.43 | 64.4 | 69.66 | pending | ring bench, extracted ring with the schematic regulator and level shifter |
| kvco_norm | project | at most 1.5 1/V | 1.459 | 0.9355 | 1.345 | met | ring bench, extracted ring with the schematic regulator and level shifter |
| relock_stale | project | at most 2 us | 1.442 | 1.983 | 1.204 | met | model bench, model |
| ring_start_margin | project | at least 20 % | 53.87 | 37.14 | 55.24 | met | model bench, model |
| fast_switch_kick | project | at most 5 ps | 0.5151 | 2.166 | 2.659 | met | model bench, model |
| ring_range_high | specification | at least 800 MHz | 1097 | 863.6 | 1390 | met | ring alone bench, extracted ring |
| band_order | project | exactly 0 | 0 | 0 | 0 | met | ring alone bench, extracted ring |
<!-- end generated electrical -->

## Loop dynamics

The model bench calibrates every N from 8 to 16 with searches of its own and then evaluates the loop model's linear response at the chosen codes and the locked vctrl. The loop bench, the relock benches and the phase noise estimate take their codes from the same searches. These are not the logic's searches. The bench's band search stops at the slowest band still faster than the target at DAC code 32, where the logic takes the nearer of that band and the next slower one. Its DAC search takes the code whose frequency lies nearest the target, where the logic takes the highest code whose count does not exceed the target. It takes the pump code whose crossover in the model lies nearest 1.9 MHz, where the logic reads the pump code from its gain count (`doc/logic.md`, Pump code). Where the codes differ, the figures of these tables are not at the logic's codes. At N = 16 the bench chooses band 0 at tt and band 2 at ff, the logic band 1 and band 3, and at ss both choose band 0. The table of codes after the loop tables gives both at every N. The figures come from the model, with its parameters measured on the extracted ring and the other blocks' schematics at the same corner. The specification holds the crossover to 1.5 to 3 MHz and the phase margin to 55 degrees or more.

### Fast lock

For the first 100 reference cycles (2 us) after every divider release, on a wake, a cold start or a relock from the DAC search, the logic drives the pump with the fast code and closes a switch in the filter that puts a second resistor across R. The fast code is 3c + 4 for a calibrated code c of 0 to 3, which triples Icp = 7.5 uA x (2 + c), and code 15 (127.5 uA) above that. The switch leaves R/sqrt(3), so the crossover rises by sqrt(3) where the current triples while the filter's zero and pole move with it and the phase margin holds. On the cycle that ends the count the pump code and the switch return together to the calibrated code and R. The fast lock shortens the tail of a relock that the dac's bleed into the filter and the pump's standing charge hold back, which at ss ran past 2 us. The bandwidth and phase-margin rows are judged with the mode off, in lock. The model's figures for the fast settings are `fast_bandwidth_nN_mhz` and `fast_phase_margin_nN_deg`, and the relock with the mode off is `relock_normal_nN_us`.

The fast-lock branch is a resistor from vctrl in series with a small transmission gate of low-threshold devices that joins it to C1's node. The gate's channel charge therefore lands on C1, where a dummy takes it back and where it barely moves vctrl. The switch is closed while both fast and a copy delayed by about 0.8 ns are high, and two small trims on the branch's inner node are driven while either is high. The trims therefore switch only while the switch is open, before it closes and after it opens, and cancel the charge that the switch's gate overlap leaves on that node, which would otherwise drain through the resistor onto vctrl. The charge the switch leaves on vctrl and on C1 at each edge (`fast_open_*_fc`, `fast_close_*_fc`) and its off-state leakage, which the pump bench's leakage figure includes, are in the model, and `fast_switch_kick_ps` is the largest ring phase step that an edge gives at the fb input over N.

On transistors the whole loop woken from standby at N = 16 with bias and pump held on through standby relocks 1.40 us after the wake pin at tt and 0.94 us at ss, with the error within 26 and 44 ps from the fast lock's end (`make relock-whole`'s bench `relock_ready` on 5856342, document "Whole transistor loop through a wake"). Woken as the logic is built, with bias and pump started at the wake, the loop at ss does not relock, because the pump's bias is not up at the divider release (row `relock_wake_as_built` of `signoff/pending`).

<!-- generated loop -->
These tables are generated by `.venv/bin/python doc/results.py build/signoff` from the model bench's figures in the clean-clone run of .ci/run on commit cef4666. The crossover is the open-loop unity-gain frequency and the closed-loop bandwidth is the -3 dB frequency of the closed-loop response, both at the codes that calibration chose for that N.

At tt:

| N | output (MHz) | mode | crossover (MHz) | closed-loop bandwidth (MHz) | peaking (dB) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 8 | 400 | bypass | 1.803 | 3.086 | 1.311 | 61.61 |
| 9 | 450 | bypass | 1.742 | 2.943 | 1.341 | 61.84 |
| 10 | 500 | bypass | 1.814 | 3.111 | 1.306 | 61.57 |
| 11 | 550 | bypass | 1.871 | 3.246 | 1.28 | 61.34 |
| 12 | 600 | resonant | 1.952 | 3.444 | 1.246 | 60.98 |
| 13 | 650 | resonant | 1.851 | 3.198 | 1.289 | 61.42 |
| 14 | 700 | resonant | 1.959 | 3.459 | 1.244 | 60.95 |
| 15 | 750 | resonant | 1.889 | 3.289 | 1.273 | 61.26 |
| 16 | 800 | resonant | 2.031 | 3.64 | 1.217 | 60.6 |

At ss:

| N | output (MHz) | mode | crossover (MHz) | closed-loop bandwidth (MHz) | peaking (dB) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 8 | 400 | bypass | 1.866 | 3.399 | 1.022 | 60.96 |
| 9 | 450 | bypass | 2.05 | 3.887 | 0.969 | 59.59 |
| 10 | 500 | bypass | 1.762 | 3.131 | 1.059 | 61.68 |
| 11 | 550 | bypass | 1.984 | 3.708 | 0.9866 | 60.1 |
| 12 | 600 | resonant | 1.741 | 3.078 | 1.067 | 61.82 |
| 13 | 650 | resonant | 1.818 | 3.274 | 1.039 | 61.3 |
| 14 | 700 | resonant | 1.862 | 3.388 | 1.024 | 60.99 |
| 15 | 750 | resonant | 1.863 | 3.391 | 1.023 | 60.98 |
| 16 | 800 | resonant | 1.849 | 3.354 | 1.028 | 61.08 |

At ff:

| N | output (MHz) | mode | crossover (MHz) | closed-loop bandwidth (MHz) | peaking (dB) | phase margin (deg) |
|---|---|---|---|---|---|---|
| 8 | 400 | bypass | 1.905 | 3.22 | 1.612 | 60.1 |
| 9 | 450 | bypass | 1.981 | 3.39 | 1.572 | 59.97 |
| 10 | 500 | bypass | 2.023 | 3.485 | 1.551 | 59.88 |
| 11 | 550 | bypass | 1.92 | 3.252 | 1.604 | 60.08 |
| 12 | 600 | resonant | 1.956 | 3.332 | 1.585 | 60.02 |
| 13 | 650 | resonant | 1.956 | 3.333 | 1.585 | 60.02 |
| 14 | 700 | resonant | 1.78 | 2.95 | 1.684 | 60.24 |
| 15 | 750 | resonant | 1.867 | 3.135 | 1.633 | 60.16 |
| 16 | 800 | resonant | 2.012 | 3.461 | 1.557 | 59.9 |
<!-- end generated loop -->

### Codes at every N

Each cell is band / DAC code / pump code. The bench's codes are those of the loop tables above, from the model bench on af4ddd3 (`signoff sim signoff/dorac.toml model --corner X`, model with parameters from transistors, figures `band_nN`, `dac_code_nN` and `icp_code_nN`), which gives the same crossover and phase margin at every N as the run of the tables. The logic's codes are those at which the RTL locks in the logic bench on af4ddd3 (`signoff sim signoff/dorac.toml logic`, case `cold_start_at_every_n`), which runs the control logic in Icarus around the loop model with the parameter files in `tests/cases` (model bench on e7a2117, the same circuits). Those files hold the tuning table without the pairs around each lock and the pump tables, so a DAC or pump code one step apart can come from the two plants as well as from the two searches. The bands differ at N = 8, 10, 11, 13, 15 and 16 at tt, at N = 8, 9, 11 and 12 at ss and at N = 14 and 16 at ff, and where they differ the logic's band is the next slower one. At its own codes the logic bench's model gives a crossover of 1.72 to 2.02 MHz and a phase margin of 59.9 to 61.9 degrees over every N and corner.

| N | tt bench | tt logic | ss bench | ss logic | ff bench | ff logic |
|---|---|---|---|---|---|---|
| 8 | 5 / 28 / 3 | 6 / 35 / 4 | 2 / 24 / 3 | 3 / 34 / 4 | 7 / 16 / 2 | 7 / 16 / 2 |
| 9 | 4 / 29 / 3 | 4 / 29 / 3 | 1 / 19 / 3 | 2 / 32 / 4 | 7 / 23 / 3 | 7 / 23 / 3 |
| 10 | 3 / 26 / 3 | 4 / 37 / 4 | 1 / 26 / 3 | 1 / 26 / 3 | 7 / 30 / 4 | 7 / 30 / 3 |
| 11 | 2 / 24 / 3 | 3 / 33 / 4 | 0 / 19 / 3 | 1 / 33 / 4 | 6 / 32 / 4 | 6 / 31 / 4 |
| 12 | 2 / 30 / 4 | 2 / 30 / 4 | 0 / 24 / 3 | 1 / 40 / 5 | 5 / 31 / 4 | 5 / 31 / 4 |
| 13 | 1 / 23 / 3 | 2 / 36 / 4 | 0 / 30 / 4 | 0 / 30 / 4 | 4 / 30 / 4 | 4 / 30 / 4 |
| 14 | 1 / 28 / 4 | 1 / 28 / 4 | 0 / 36 / 5 | 0 / 36 / 5 | 3 / 25 / 3 | 4 / 35 / 4 |
| 15 | 0 / 20 / 3 | 1 / 33 / 4 | 0 / 43 / 6 | 0 / 42 / 5 | 3 / 31 / 4 | 3 / 30 / 4 |
| 16 | 0 / 25 / 4 | 1 / 39 / 5 | 0 / 50 / 7 | 0 / 49 / 6 | 2 / 27 / 4 | 3 / 35 / 4 |

## Power

PLL power is the current that every cell but the sector buffer draws from the 1.8 V rail, times the rail, including the regulator's drop. The loop bench meters every cell's supply in its ripple-free control run, in lock with the PFD comparing and the pump running (N = 16, resonant mode, 800 MHz), but prints only two sums, PLL power and PLL power with the sector buffer. It locks at the bench's codes, not at the logic's (Loop dynamics, Codes at every N): at N = 16 in band 0 at tt and band 2 at ff, where the logic locks in band 1 and band 3, and in band 0 at ss as the logic does. The model puts the bench's lock at vctrl 0.995 V at tt and 1.064 V at ff (model bench on af4ddd3, `vctrl_n16_v`) and the logic's at 1.137 and 1.152 V (logic bench on af4ddd3). vreg follows at 1.2 times vctrl, so in the logic's band the ring runs on a higher vreg with more of its bank switched in and the PLL draws more than the PLL row at tt and ff. No bench has read the PLL power at the logic's codes. The block benches give the shares of single cells, each at its own operating point: the ring bench gives the ring with its level shifter, the regulator and the bias at its 800 MHz point, the pump bench gives the pump in lock, and the dividers bench gives the PFD at the reference rate and the two dividers at a 1 GHz input, so the shares do not add up to the PLL row. The sector bench gives the sector buffer's supply current in both modes at 700 MHz and in bypass mode at 500 MHz, and the power that the coil branches take from the grid. No sign-off bench gives PLL power in bypass mode, and the filter, DAC (off in lock), vclkf and fb tap have no figure of their own. The loop in lock over N (`make -j 4 modes-loop`, `doc/modes_loop.md`, transistors with the extracted ring) has not been run on the present design. On a former design, before the rail filters, the coil switch gate driver and the raised bias and regulator currents, it gave PLL power of 2.22 to 2.39 mW in bypass mode and 2.28 to 2.53 mW in resonant mode at tt, and 1.98 to 3.03 mW over every N at ss and ff, with the sector buffer drawing 12.9 to 19.0 mA in bypass mode and 6.2 to 9.6 mA in resonant mode at tt. These figures are not the present design's. The control logic is not in these figures. Its power is estimated by the flow bench from OpenROAD's power report of the routed logic at ff_n40C_1v95, with every clock at its constrained frequency and default activity elsewhere (`flow.power_estimate_mw`, given in the table below from the same run as the other figures). The fb clock is constrained at 192.3 MHz and `wake` at 50 MHz, so this estimate overstates the locked logic, and it is not added to the PLL power row.

<!-- generated power -->
This table is generated by `.venv/bin/python doc/results.py build/signoff` from the clean-clone run of .ci/run on commit cef4666. The loop bench reads power over the judged window of its ripple-free control run at N = 16, five reference periods in lock with the PFD comparing, the ring bench at its 800 MHz point and the pump bench in lock. The loop bench locks at the codes that the model's calibration chooses, not at the logic's: in this run it is at N = 16 in band 0 at tt, 0 at ss, 2 at ff (`loop.preset_band`). Where the logic chooses another band (Loop dynamics gives both at every N), the logic's is the next slower one, which needs a higher vctrl and vreg for the same frequency, and there the ring, on the higher vreg with more of its bank switched in, draws more current than in the bench's band. No bench has read the PLL power at the logic's codes. The control logic's power is the flow bench's estimate at ff_n40C_1v95 with every clock at its constrained frequency, which overstates the locked logic, and the same figure is added at every corner. The dividers bench scales the PFD's power from its 333 MHz deck to the reference and reads the dividers at a 1 GHz input. The sector bench gives the sector buffer's current, pre-drivers included, and the power that the coil branches take from the grid.

| Block | Mode | Figure | Unit | tt | ss | ff | Run |
|---|---|---|---|---|---|---|---|
| PLL, every cell but the sector buffer | resonant, 800 MHz | `loop.power_mw` | mW | 2.725 | 2.85 | 3.285 | loop bench control run |
| PLL with the sector buffer | resonant, 800 MHz | `loop.power_with_sector_buffer_mw` | mW | 22.36 | 22.69 | 23.8 | loop bench control run |
| sector buffer | resonant, 800 MHz | difference of the two rows above | mW | 19.63 | 19.84 | 20.52 | loop bench control run |
| control logic, estimate | every clock at its constrained frequency | `flow.power_estimate_mw` | mW | 2.77 | 2.77 | 2.77 | flow bench, power report of the routed logic at ff_n40C_1v95 |
| PLL with the control logic, estimate | resonant, 800 MHz | `loop.power_mw` plus `flow.power_estimate_mw` | mW | 5.495 | 5.62 | 6.055 | loop bench control run and flow bench |
| ring and level shifter | 800 MHz | `ring.ring_ls_power_mw` | mW | 0.6104 | 0.8621 | 0.8615 | ring bench |
| regulator with the ring's drop | 800 MHz | `ring.reg_power_mw` | mW | 1.231 | 1.153 | 1.415 | ring bench |
| bias | 800 MHz | `ring.bias_power_mw` | mW | 0.1596 | 0.1552 | 0.1733 | ring bench |
| charge pump | locked at vctrl 1.05 V | `pump.cp_power_mw` | mW | 0.2635 | 0.2072 | 0.3381 | pump bench lock run |
| PFD | 50 MHz reference | `dividers.pfd_power_uw` | uW | 10.26 | 7.997 | 13.52 | dividers bench, scaled from 333 MHz |
| div23 | N = 16, 1 GHz input | `dividers.div23_power_n16_uw` | uW | 121 | 113.8 | 133.5 | dividers bench count run |
| divm | N = 16, 1 GHz input | `dividers.divm_power_n16_uw` | uW | 112.9 | 100.9 | 127.3 | dividers bench count run |
| sector buffer supply current | resonant, 700 MHz | `sector.sbuf_current_resonant_ma` | mA | 8.509 | 8.954 | 9.048 | sector bench |
| sector buffer supply current | bypass, 700 MHz | `sector.sbuf_current_bypass_ma` | mA | 30.26 | 30.14 | 29.91 | sector bench |
| sector buffer supply current | bypass, 500 MHz | `sector.sbuf_current_bypass_500_ma` | mA | 19.66 | 21.19 | 18.97 | sector bench |
| coil branches | resonant, 700 MHz | `sector.coil_power_resonant_mw` | mW | 1.63 | 1.433 | 1.802 | sector bench |
| coil branches | bypass, 700 MHz | `sector.coil_power_bypass_mw` | mW | 14.66 | 13.54 | 14.63 | sector bench |
| coil branches | bypass, 500 MHz | `sector.coil_power_bypass_500_mw` | mW | 5.7 | 5.35 | 5.914 | sector bench |
<!-- end generated power -->

## Area

<!-- generated area -->
This table is generated by `.venv/bin/python doc/results.py build/signoff` from the clean-clone run of .ci/run on commit cef4666. Area is reported and is not a limit.

| Block | Figure | Area (um2) | Source |
|---|---|---|---|
| ring with its band bank | `ring.area_um2` | 4815 | drawn layout, ring configuration |
| control logic | `flow.area_um2` | 20008 | routed logic, flow bench |
<!-- end generated area -->

The rail filters' capacitors are MOS gate capacitance that is not drawn yet. From the schematics' device sizes (nfet_01v8 units of 10 by 2 um) their gate area is 0.44 mm2 for each `vclkf` (two, one in the core and one in the sector), 0.19 mm2 for `vcpf` and 0.05 mm2 for `vdivf`, about 1.1 mm2 in all. The MIM capacitors of the filter, the regulator's output and the midrail are not in the table either.

## Characteristic curves

The curves below come from single-corner runs at tt, and `doc/plots.py` draws the first three from their run folders:

```
signoff sim signoff/dorac.toml ring --corner tt --out build/runs/ring
signoff sim signoff/dorac.toml loop --corner tt --out build/runs/loop
signoff sim signoff/dorac.toml model --corner tt --out build/runs/model
.venv/bin/pip install -r doc/requirements.txt
.venv/bin/python doc/plots.py --ring build/runs/ring --loop build/runs/loop --model build/runs/model
```

The tuning curves give the level shifter's output frequency against vctrl for every band, through the regulator, on the extracted ring with the schematic bias, regulator and level shifter (ring bench). The shaded band is the output range.

![Tuning curves at tt](tuning_tt.png)

The lock transient is the loop bench's settling run at N = 16 from preset codes with a 2 ns phase error. The oscillator and dividers are the behavioural block fitted to the extracted ring at tt, and the PFD, pump, filter, DAC, bias and regulator are schematics. The shaded cycles are the last 40, over which the lock rows are judged, and the dashed line is their 100 ps limit.

![Lock transient at tt](lock_tt.png)

The phase noise by source is an estimate from `.noise` of every block and the ring's impulse sensitivity function, closed loop at N = 16, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench writes the table into its run folder, and `doc/plots.py` copies the tt table to `doc/phase_noise_tt.csv` and draws the picture through `doc/phase_noise_plot.py`. The shaded band is the jitter row's integration band of 10 kHz to 25 MHz.

![Phase noise at tt](phase_noise_tt.png)

The ring layout is drawn by `klayout -b -r doc/layout_plot.py` from the layout that `make layout` writes.

![Ring layout](ring_layout.png)

## Characterisation and crossings

Both modes are characterised over N outside sign-off. The sector in resonant and bypass mode, with the mode change, is in `doc/modes_sector.md` and `doc/mode_change.png`, and the loop over N in `doc/modes_loop.md`, which comes from a design before the rail filters and the coil switch gate driver and is listed in `signoff/pending` until it is made again. The runs at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors) are in `doc/crossings.md`.
