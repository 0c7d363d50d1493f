# DORAC

DORAC is a 400 to 800 MHz supply-regulated ring PLL on SKY130 that generates the SoC's general clock from a 50 MHz reference (integer N from 8 to 16). It drives one resonant-load clock sector and takes its feedback from the sector's grid, so the loop regulates the clock that the flip-flops receive. From 600 to 800 MHz two switched 14.6 nH coils resonate the 10 pF grid against a 100 pF midrail capacitor and a small buffer stage swings it full-rail. Below 600 MHz the coils are switched out and a strong buffer leg drives the grid. The supply is 1.8 V within 5 %, over -40 to 125 C.

```
 ref 50 MHz -> PFD -> CP -> LPF --vctrl--> REG --vreg--> RING -> LS -> SBUF -> grid (10 pF)
               ^  |    ^     ^                            ^                |   +- 2 coils - COILSW - 100 pF midrail
               |  near icp   DAC preset                  band          strong  local buffers
               |  ref_lost                                                 |
               +------ DIVM (/4..8) <- DIV23 (TSPC /2,/3) <- fb tap <------+
 BIAS (constant-gm) feeds CP and REG. VCLKF filters the rail for LS and the SBUF pre-drivers.
```

Leaf cells are xschem schematics in `xschem/`. The PLL core (`spice/pll_core.spice`), the sector (`spice/sector.spice`) and the top (`spice/dorac.spice`) are hand-written SPICE above them. The benches and the measurement code are in the Python package `dorac/`, and the loop model is `dorac/model.py`.

## Blocks

| Cell | Function | Ports |
|---|---|---|
| `pfd` | tri-state PFD of kit flip-flops, 278 ps reset overlap at tt, `near` window about 157 ps, `ref_lost` stops the pump, `arm` low holds it clear | ref fb arm up upb dn dnb near ref_lost vdd vss |
| `cp` | current-steering pump with a unity-gain replica buffer, Icp = 7.5 uA x (2 + code) from VDD/4 across the filter's resistor type | up upb dn dnb icp0..icp3 en ibias vctrl vdd vss |
| `lpf` | R 4.0 kOhm (res_high_po), C1 114.5 pF and C2 2.0 pF (MIM), preset switches with dummies | vctrl preset dacout vdd vss |
| `dac` | 6-bit R-2R ladder of 560 Ohm units from 0.42 to 0.76 of the rail, on only while presetting, every node tied to `dacout` through resistors when off | code0..code5 en dacout vdd vss |
| `bias` | constant-gm bias with start-up, 10 uA outputs | en ibias_cp ibias_reg ibias_ls vdd vss |
| `reg` | folded-cascode error amplifier, PMOS pass device, 300 pF on vreg | vin vreg en ibias vdd vss |
| `ring` | three-stage inverter ring on vreg with a 3-bit MIM band bank per stage (band 0 fastest) | vreg band0 band1 band2 en out vss |
| `ls` | AC-coupled level shifter from the vreg swing to vclk | in en out vreg vclk vss |
| `vclkf` | the rail through 31 Ohm and 1 nF of MOS capacitance (corner 5 MHz) | vdd vclk vss |
| `sbuf` | tapered pre-drivers on vclk, small stage behind 12.5 Ohm and tri-state strong leg on the rail | in strong en grid vclk vdd vss |
| `coilsw` | 5000 um lvt NMOS switch at the coil's midrail end, damping resistor, midrail keeper | coil mid on vdd vss |
| `div23` | TSPC divide-by-2 that divides by 3 once on swallow | clk swallow rstb out vdd vss |
| `divm` | down-counter with reload, M = 4 to 8, swallow request for odd N | clk m0 m1 m2 odd rstb fb swallow vdd vss |

Every cell has its own supply pin. PLL power is the current that every cell but the sector buffer draws from the 1.8 V rail, including the regulator's drop. The sector buffer belongs to the clock sector, as in Uniform-phase uniform-amplitude resonant-load global clock distributions (IEEE Journal of Solid-State Circuits, 2005), Section II. Block details are in `doc/oscillator.md` and `doc/sector.md`, and each design failure met so far has a note with its cause and fix in `doc/notes/`.

## Results

Every figure below comes from the schematics (every block as transistors, with junction areas and estimated wire loads) or from the loop model with parameters measured on those schematics at the same corner. Nothing is extracted from a layout yet. The figures are those of one `signoff run signoff/dorac.toml` at tt (1.80 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low (slowest band at vctrl 0.80 V) | 400 MHz or less | 282 | 244 | 355 | ring bench, schematic |
| range_high (fastest band at vctrl 1.30 V) | 800 MHz or more | 1482 | 1143 | 1920 | ring bench, schematic |
| band_overlap | 10 % or more | 91.9 | 80.8 | 96.9 | ring bench, schematic |
| spur, worst N and worst of 10 mismatch samples | -35 dBc or less | -47.9 | | | pump bench (`signoff sim signoff/dorac.toml pump --corner tt --samples 10`, after the fix in `doc/notes/pump-survey-vreg-start.md`), schematic |
| buffer_current (resonant over bypass at 700 MHz) | 80 % or less | 35.0 | 36.9 | 36.0 | sector bench, schematic |
| swing_resonant at 700 MHz | 90 % or more | 108.0 | 100.4 | 113.3 | sector bench, schematic |
| swing_bypass at 700 MHz | 90 % or more | 96.2 | 91.1 | 99.6 | sector bench, schematic |
| swing_resonant_600 (project row) | 90 % or more | 115.3 | 109.4 | 119.4 | sector bench, schematic |
| swing_resonant_800 (project row) | 90 % or more | 100.3 | 91.0 | 106.8 | sector bench, schematic |
| bandwidth, every N from 8 to 16 | 1.5 to 3.0 MHz | 1.95 to 2.36 | 1.88 to 2.28 | 1.81 to 2.40 | model bench, model |
| phase_margin, every N | 55 deg or more | 62.0 | 59.5 | 61.6 | model bench, model |
| relock, every N | 2.0 us or less | 1.36 | 1.66 | 1.16 | model bench, model |
| jitter | 12 ps rms or less | not built | | | |
| lock_typical (largest PFD error, last 40 reference cycles, tt only) | 100 ps or less | 68.4 | | | loop bench, schematic |
| lock (every corner) | 100 ps or less | 68.4 | 158.0 | no run (the bench stops after its probe) | loop bench, schematic |
| model_agreement (on the starting error, not yet a step on the locked loop) | 20 % or less | 23.4 | 9.7 | no run | loop bench, schematic and model |
| power at 800 MHz, sector excluded | 14 mW or less | 2.42 (21.96 with the sector buffer) | | | loop bench, schematic |
| deterministic_jitter | 10 ps or less | not built | | | |

The stretch rows are printed and gate nothing: the resonant buffer current is 35.0 to 36.9 % of bypass (stretch 50 %, met), and the worst relock of each corner is 1.16 to 1.66 us (stretch 1 us, missed).

Every signed bench simulates the transistor netlists that xschem writes from the schematics, through `$SIGNOFF_NETLIST`. No behavioural block stands in any signed bench. The only ideal element is the coil, a pi model of 14.6 nH with a Q of 11 at 600 MHz (`spice/sector.spice`), and the benches drive clocks and codes through kit cells.

| Cell | Benches that simulate its transistors |
|---|---|
| `pfd` | pump, dividers, model, loop |
| `cp`, `lpf`, `dac` | pump, model, loop |
| `bias`, `reg`, `ring` | ring, pump, model, loop |
| `ls`, `vclkf` | ring, pump, sector, model, loop |
| `sbuf`, `coilsw` | sector, loop |
| `div23`, `divm` | dividers, loop |

The whole transistor loop runs at N = 16 in resonant mode from the codes that the loop model chooses on the measured blocks (band 3, DAC code 31, pump code 2 at tt; band 0, DAC code 35, pump code 3 at ss), with the reference placed 2 ns ahead of the first fb edge after the dividers are released, for 100 reference cycles. At tt the phase error fell from 1946 ps to below 100 ps in 18 reference cycles and held between -59 and -71 ps from cycle 40 to cycle 100, so the row `lock_typical` is met with 68.4 ps. At ss it fell through zero at cycle 10, undershot to -255 ps and crept back only to -110 ps by cycle 100 (158.0 ps over the last 40 cycles), so the row `lock` stands pending for ss (`doc/notes/loop-ss-slow-tail.md`). At ff the deck needs 34.6 Newton iterations for each time point where tt needs 4.6 (sign-off run, probe figure `probe_iterations_per_point`), which would put the run near 12 hours of CPU, so the bench stops after a 10 ns probe and `lock` stands pending for ff too (`doc/notes/loop-ff-operating-point.md`). The run at tt took 3672 s of CPU in all (block measurements, 27 C seed, probe, release run and the 2.1 us loop), and the one at ss 3108 s.

## Use

The project needs `signoff`, the sign-off command of this design flow, on the PATH, with ngspice 45, xschem and the sky130A PDK under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment, netlists the schematics and runs the whole transistor loop at tt (`signoff sim signoff/dorac.toml loop --corner tt`) |
| `make test` | sets up the same, runs the pytest cases of the measurement code and the model, then `signoff run` on every configuration in `signoff/` |

`signoff sim signoff/dorac.toml BENCH --corner CORNER` runs one bench at one corner. The benches are `ring`, `pump`, `sector`, `dividers`, `model` and `loop`. `dev/loop_dev.py` runs the whole loop outside sign-off with chosen blocks taken from the behavioural stand-ins in `dev/behavioural.spice`.

## Not yet built

The control logic (`rtl/dorac_ctrl.sv`), its cocotb bench and its OpenROAD flow, the noise estimate, the drawn ring, the planted faults and the datasheet are not built yet. They stand in `signoff/pending` with every row that is not met.
