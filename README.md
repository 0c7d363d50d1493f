# DORAC

DORAC is a 400 to 800 MHz supply-regulated ring PLL on SKY130 that generates the SoC's general clock from a 50 MHz reference (integer N from 8 to 16). It drives one resonant-load clock sector and takes its feedback from the sector's grid, so the loop regulates the clock that the flip-flops receive. From 600 to 800 MHz two switched 14.6 nH coils resonate the 10 pF grid against a 100 pF midrail capacitor and a small buffer stage swings it full-rail. Below 600 MHz the coils are switched out and a strong buffer leg drives the grid. The supply is 1.8 V within 5 %, over -40 to 125 C.

```
 ref 50 MHz -> PFD -> CP -> LPF --vctrl--> REG --vreg--> RING -> LS -> SBUF -> grid (10 pF)
               ^  |    ^     ^                            ^                |   +- 2 coils - COILSW - 100 pF midrail
               |  near icp   DAC preset                  band          strong  local buffers
               |  ref_lost                                                 |
               +------ DIVM (/4..8) <- DIV23 (TSPC /2,/3) <- fb tap <------+
 BIAS (constant-gm) feeds CP and REG. VCLKF filters the rail for LS and the SBUF pre-drivers.
 CTRL (rtl/dorac_ctrl.sv, clocked by ref) sets every code and reads near, ref_lost and the fb count.
```

Leaf cells are xschem schematics in `xschem/`, and the ring is also drawn, by the Magic script `layout/ring.tcl`, whose extraction every bench simulates. The PLL core (`spice/pll_core.spice`), the sector (`spice/sector.spice`) and the top (`spice/dorac.spice`) are hand-written SPICE above them. The control logic is `rtl/dorac_ctrl.sv`. The benches and the measurement code are in the Python package `dorac/`, and the loop model is `dorac/model.py`.

## Blocks

| Cell | Function | Ports |
|---|---|---|
| `pfd` | tri-state PFD of kit flip-flops, 278 ps reset overlap at tt, `near` window 120 to 210 ps, `ref_lost` stops the pump, `arm` low holds it clear | ref fb arm up upb dn dnb near ref_lost vdd vss |
| `cp` | current-steering pump with a unity-gain replica buffer, Icp = 7.5 uA x (2 + code) from VDD/4 across the filter's resistor type | up upb dn dnb icp0..icp3 en ibias vctrl vdd vss |
| `lpf` | R 4.0 kOhm (res_high_po, W 1.41 um), C1 114.5 pF and C2 2.0 pF (MIM), preset switches with dummies | vctrl preset dacout vdd vss |
| `dac` | 6-bit R-2R ladder from 0.42 to 0.76 of the rail, on only while presetting | code0..code5 en dacout vdd vss |
| `bias` | constant-gm bias with start-up, 10 uA outputs | en ibias_cp ibias_reg ibias_ls vdd vss |
| `reg` | folded-cascode error amplifier, PMOS pass device, 300 pF on vreg, vreg = 1.2 vctrl through a feedback divider, pull-down path while the ring is stopped | vin vreg en ibias vdd vss |
| `ring` | three-stage inverter ring on vreg, each stage through a 1 kOhm series resistor into a 3-bit binary MIM bank (band 0 fastest) | vreg band0 band1 band2 en out vss |
| `ls` | AC-coupled level shifter from the vreg swing to vclk | in en out vreg vclk vss |
| `vclkf` | the rail through 31 Ohm and 3.5 nF of MOS capacitance (corner 1.5 MHz) | vdd vclk vss |
| `sbuf` | tapered pre-drivers on vclk, small stage and tri-state strong leg on the rail | in strong en grid vclk vdd vss |
| `coilsw` | lvt NMOS switch at the coil's midrail end and a midrail keeper | coil mid on vdd vss |
| `div23` | TSPC divide-by-2 that divides by 3 once on swallow | clk swallow rstb out vdd vss |
| `divm` | down-counter with reload, M = 4 to 8, swallow request for odd N | clk m0 m1 m2 odd rstb fb swallow vdd vss |

The sector netlist (`spice/sector.spice`) also holds the grid, the two coils as pi models, a damping resistor across each coil that a pass gate connects only while the coil switches are open, the fb tap (a kit and2 gated by `en`), and a kit tri-state buffer that holds the grid at ground only when the buffer is stopped and the coil switches are open. Every cell has its own supply pin. PLL power is the current that every cell but the sector buffer draws from the 1.8 V rail, including the regulator's drop. The sector buffer belongs to the clock sector, as in Uniform-phase uniform-amplitude resonant-load global clock distributions (IEEE Journal of Solid-State Circuits, 2005), Section II. Block details are in `doc/oscillator.md`, `doc/sector.md`, `doc/model.md`, `doc/loop.md` and `doc/logic.md`, and each design failure met so far has a note with its cause and fix in `doc/notes/`.

## Control logic

The logic runs on the reference. After reset and `enable` it powers the blocks (POWER), searches the band at DAC mid-code by counting fb against the reference over 256 cycles (BAND, with the end bands clamped), searches the DAC code (DAC), reads the gain over 16 codes and 1024 cycles (GAIN), chooses the pump code for a 1.9 MHz crossover (ICP), releases the dividers on a reference edge with `arm` low (CLOSE) and declares lock after 64 cycles of `near` and an exact count (LOCKED). Loss of lock and a returning reference relock from DAC. STANDBY stops the pump and the sector buffer, opens the coil switches 240 ns later and then turns the regulator and ring off with every code kept, and a wake goes through POWER with the stored codes straight to CLOSE. A mode change from N stops the buffer for 240 ns before any coil switch moves. The sequence, the pump-code table and the timing check are in `doc/logic.md`.

The register port is 8 bits wide and synchronous to the reference (addr[3:0], wdata, we, rdata).

| address | name | fields | reset | access |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 standby request, 2 wake request, 3 retry, 4 code override, 5 mode override | 0x00 | read and write; bits 1 to 3 are requests that clear when taken |
| 1 | N | 4:0 N | 16 | read and write; a value outside 8 to 16 is refused and sets the N error flag |
| 2 | status | 3:0 state, 4 locked, 5 fail, 6 N error, 7 codes valid | 0x00 | read |
| 3 | band | 2:0 band | 4 | read and write |
| 4 | DAC code | 5:0 code | 32 | read and write |
| 5 | pump code | 3:0 icp | 8 | read and write |
| 6 | mode | 0 coil_on, 1 strong, 2 resonant when overridden, 3 mode override | 0x00 | read; bit 2 written |
| 7 | count low | 7:0 of the last window count | 0x00 | read |
| 8 | count high | 13:8 of the last window count | 0x00 | read |
| 9 | gain low | 7:0 of the gain count | 0x00 | read |
| 10 | gain high | 11:8 of the gain count | 0x00 | read |

## Results

Every figure below comes from one clean-clone run of `.ci/run` (`signoff run signoff/dorac.toml`, commit 10411a1, SIGNOFF OPEN) at tt (1.80 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C), except where a row says otherwise. The ring is its drawn layout, extracted by Magic (capacitance only), in every bench that holds it; every other block is its schematic, with junction areas and estimated wire loads. The source column names the bench and says whether a figure comes from transistors (the extracted ring with the other blocks' schematics, or schematics alone where the ring is not in the bench), from the loop model with parameters measured on those transistors at the same corner, or from the RTL. Where a row is printed for every N, the worst value over N is given.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low | 400 or less MHz | 204.9 | 163.1 | 276.8 | ring bench, extracted ring |
| range_high | 800 or more MHz | 1202 | 942.1 | 1530 | ring bench, extracted ring |
| band_overlap | 10 or more % | 47.72 | 45.06 | 46.23 | ring bench, extracted ring |
| spur | -35 or less dBc | -51.93 | -51.58 | -56.57 | pump bench, transistors with the extracted ring, worst N (tt: worst of nominal and 10 mismatch samples) |
| buffer_current | 80 or less % | 29.87 | 30.51 | 33.05 | sector bench, schematic, worst of coil Q 10, 11, 12 |
| buffer_current_stretch (stretch) | 50 or less % | 29.87 | 30.51 | 33.05 | sector bench, schematic (stretch) |
| swing_resonant | 90 or more % | 107.3 | 99.54 | 112.5 | sector bench, schematic, worst of coil Q 10 to 12 |
| swing_bypass | 90 or more % | 102 | 96.78 | 103 | sector bench, schematic, worst of coil Q 10 to 12 |
| bandwidth_low | 1.5 or more MHz | 1.759 | 1.74 | 1.732 | model bench, model, every N |
| bandwidth_high | 3 or less MHz | 2.013 | 2.013 | 2.189 | model bench, model, every N |
| phase_margin | 55 or more deg | 59.33 | 58.58 | 59.69 | model bench, model, every N |
| relock | 2 or less us | 1.184 | 1.541 | 1.004 | model bench, model, every N |
| relock_stretch (stretch) | 1 or less us | 1.184 | 1.541 | 1.004 | model bench, model (stretch) |
| jitter | 12 or less ps | 4.688 | 3.998 | 3.392 | model bench, model, estimate |
| lock_typical | 100 or less ps | 29.59 |  |  | loop bench settling run: oscillator and dividers behavioural (fitted to the extracted ring), the rest schematic |
| lock | 100 or less ps | 29.59 | 92.68 | 2.331 | loop bench settling run: oscillator and dividers behavioural (fitted to the extracted ring), the rest schematic |
| model_agreement | 20 or less % | 10.3 | 40.58 | 29.31 | loop bench step run, transistors with the extracted ring against the model |
| deterministic_jitter | 10 or less ps | 13.74 | 35.66 | 11.3 | loop bench ripple run, transistors with the extracted ring |
| power | 14 or less mW | 2.326 |  |  | loop bench lead run, transistors with the extracted ring |
| logic_bench | 0 or less  | 0 |  |  | logic bench, RTL around the model |
| logic_reset | 0 or less  | 0 |  |  | logic bench reset test, RTL |
| setup_slow | 0 or more ns | not built | | | stock flow not run; `make logic-timing` (Yosys and OpenSTA without wires) in doc/logic.md |
| hold_slow | 0 or more ns | not built | | | stock flow not run; `make logic-timing` (Yosys and OpenSTA without wires) in doc/logic.md |
| setup_fast | 0 or more ns | not built | | | stock flow not run; `make logic-timing` (Yosys and OpenSTA without wires) in doc/logic.md |
| hold_fast | 0 or more ns | not built | | | stock flow not run; `make logic-timing` (Yosys and OpenSTA without wires) in doc/logic.md |
| routing | 0 or less  | not built | | | stock flow not run; `make logic-timing` (Yosys and OpenSTA without wires) in doc/logic.md |
| loop_count | 0 to 0  | 0 | 0 | 0 | loop bench step run, transistors with the extracted ring (project row) |
| loop_correction | 1 or more  | 1 | 1 | 1 | loop bench step run, transistors with the extracted ring (project row) |
| swing_resonant_600 | 90 or more % | 114.3 | 108.7 | 118.5 | sector bench, schematic (project row) |
| swing_resonant_800 | 90 or more % | 99.69 | 90.41 | 106.2 | sector bench, schematic (project row) |
| static_offset | -10 to 10 ps | 7.796 | -13.02 | 25.6 | pump bench, transistors with the extracted ring (project row) |
| sector_edge_shift | 5.5 or less ps | 3.529 | 4.765 | 2.309 | sector bench, schematic (project row) |
| sector_edge_shift_drivers | 1.5 or less ps | 1.038 | 1.179 | 0.8522 | sector bench, schematic (project row) |
| sector_edge_drift | 0.1 or less ps/ns | 0.00685 | 0.04209 | 0.0008272 | sector bench, schematic (project row) |
| vclk_drop_bypass | 200 or less mV | 112.1 | 125.2 | 99.97 | sector bench, schematic (project row) |
| tap_quiet_stopped | 0 to 0  | 0 | 0 | 0 | sector bench, schematic (project row) |
| grid_held_standby | 0.1 or less V | 0.0002733 | 0.01408 | 7.426e-06 | sector bench, schematic (project row) |
| coil_current_open | 1 or less mA | 0.2314 | 0.1337 | 0.3697 | sector bench, schematic (project row) |
| ref_lost_delay | 0 to 20000 ps | 640.4 | 865.6 | 500.7 | dividers bench, transistors with the extracted ring (project row) |
| ref_lost_up_level | -10 to 10 % | 3.224e-06 | 5.094e-06 | 3.772e-06 | dividers bench, transistors with the extracted ring (project row) |
| ref_lost_dn_level | -10 to 10 % | 5.293e-05 | 6.317e-05 | 5.474e-05 | dividers bench, transistors with the extracted ring (project row) |
| divider_count | 0 to 0  | 0 | 0 | 0 | dividers bench, transistors with the extracted ring (project row) |
| divider_speed_margin | 0 or more MHz | 349 | 267.4 | 457.1 | dividers bench, transistors with the extracted ring (project row) |
| band_overlap_max | 50 or less % | 69.27 | 68.19 | 65.59 | ring bench, extracted ring (project row) |
| kvco_norm | 1.5 or less 1/V | 1.344 | 1.069 | 1.435 | ring bench, extracted ring (project row) |
| relock_stale | 2 or less us | 2.08 | 3.061 | 2.084 | model bench, model (project row) |

The spur at tt is the worst of the nominal run and the ten mismatch samples (nominal -53.5 dBc, samples -54.2 to -51.9 dBc), and at ss and ff it is the nominal run's. The loop bench's settling run has a behavioural oscillator and dividers, so its figures (lock, lock_typical) are transistors only for the PFD, pump, filter, DAC, bias and regulator. The step and ripple runs and the power are whole transistor decks. PLL power at tt is 2.33 mW, and 19.6 mW with the sector buffer (`power_with_sector_buffer_mw`).

The whole transistor loop (every block as transistors, from preset codes with a 2 ns phase error, 100 reference cycles at N = 16) is kept as `make loop-whole`, which CI does not run. Its recorded result is from the design before this revision of the ring, regulator, pump and sector: 68.4 ps largest phase error over the last 40 cycles at tt, in 3672 CPU-seconds. It has not been rerun on the present design.

Rows that are not met stand in `signoff/pending` with their best figure, cause and the notes that record the attempts.

The drawn ring has a configuration of its own, `signoff/ring.toml`, which the same run passed: no error in the kit's KLayout deck or in Magic's full rules, an LVS match of its 54 devices and 7 ports, and the two planted faults caught (a band switch gate left open in the layout, which LVS reports, and two band weights exchanged, which the band order reports). Its bench holds vreg at the top of the regulator's output window (1.542, 1.527 and 1.545 V at tt, ss and ff, the ring bench's `vreg_top_v`) and loads the extracted ring with the level shifter.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| ring_range_high | 800 or more MHz | 1203 | 942.1 | 1531 | ring alone, extracted ring |
| band_order | 0 to 0 | 0 | 0 | 0 | ring alone, extracted ring (project row) |

The layout measures 75.3 um by 50.9 um (3833 um2, `ring.area_um2`) with 398 fF of wiring; `doc/oscillator.md` compares the ring's figures on the schematic and the layout.

## CI time

The clean-clone run of `.ci/run` named above ran on commit 10411a1 on an 8-core machine with an empty HOME. `signoff/dorac.toml` ended SIGNOFF OPEN and `signoff/ring.toml` SIGNOFF PASS, after 72 minutes of wall time and 326 CPU-minutes (the shell's `times`, children included). The benches took 282 CPU-minutes by their own `cpu_s` figures: loop 117 (2319, 2179 and 2523 s at tt, ss and ff), pump 74 (374, 307 and 453 s nominal and 276 to 380 s for each of the ten mismatch samples at tt), ring 39 (779, 658 and 920 s, about 1.6 times the schematic ring's, mostly because the extracted netlist simulates every finger as its own device), model 36 (669, 597 and 885 s), sector 8, dividers 6 and logic 2. The spec check of `signoff/dorac.toml` took 56 minutes of wall time and its two planted faults 13 minutes, and `signoff/ring.toml` took under 3 minutes with its faults. The loop bench is over the 30 CPU-minutes a bench may take at a corner, and the whole run is over the 180 CPU-minutes that a 2-core machine can finish within CI's 120 minutes, which `signoff/pending` records as `ci_time`.

## Use

The project needs `signoff`, the sign-off command of this design flow, on the PATH, with ngspice 45, xschem, Magic, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | sets up the Python environment, netlists the schematics, draws the ring, runs the pytest cases of the measurement code, the model and the logic bench's plant, then `signoff run` on every configuration in `signoff/` (this is what CI runs) |
| `make layout` | draws the ring in Magic (`layout/ring.tcl`) into `build/layout/ring.gds`; `klayout -b -r doc/layout_plot.py` then redraws `doc/ring_layout.png` |
| `make loop` | runs the loop bench at tt (`signoff sim signoff/dorac.toml loop --corner tt`) |
| `make loop-whole` | runs the whole transistor loop at tt, about an hour of CPU |
| `make logic` | runs the logic bench (cocotb and Icarus around the loop model) outside sign-off |
| `make logic-params` | runs the model bench at tt, ss and ff and writes `tests/cases/loop_parameters_*.json`, the logic bench's model parameters |
| `make logic-timing` | synthesises the logic with Yosys and times it in OpenSTA without wires, ahead of the stock flow |

`signoff sim signoff/dorac.toml BENCH --corner CORNER` runs one bench at one corner. The benches are `ring`, `pump`, `sector`, `dividers`, `model`, `loop` and `logic`. `dev/loop_dev.py` runs the whole loop outside sign-off with chosen blocks taken from the behavioural stand-ins in `dev/behavioural.spice`.

## Not yet built

The logic's OpenROAD flow, the characterisation of both modes and the datasheet are not built yet. They stand in `signoff/pending` with every row that is not met.
