# DORAC

DORAC is a 400 to 800 MHz supply-regulated ring PLL on SKY130 that generates the SoC's general clock from a 50 MHz reference (integer N from 8 to 16). It drives one resonant-load clock sector and takes its feedback from the sector's grid, so the loop regulates the clock that the flip-flops receive. From 600 to 800 MHz (N = 12 to 16, resonant mode) two switched 14.6 nH coils resonate the 10 pF grid against a 100 pF midrail capacitor and a small buffer stage swings it full-rail. Below 600 MHz (N = 8 to 11, bypass mode) the coils are switched out and a strong buffer leg drives the grid. The supply is 1.8 V within 5 %, over -40 to 125 C.

```
 ref 50 MHz -> PFD -> CP -> LPF --vctrl--> REG --vreg--> RING -> LS -> SBUF -> grid (10 pF)
               ^  |    ^     ^                            ^                |   +- 2 coils - COILSW - 100 pF midrail
               |  near icp   DAC preset                  band          strong  local buffers
               |  ref_lost                                                 |
               +------ DIVM (/4..8) <- DIV23 (TSPC /2,/3) <- fb tap <------+
 BIAS (constant-gm) feeds CP and REG. VCLKF filters the rail for LS and the SBUF pre-drivers.
 CTRL (rtl/dorac_ctrl.sv, clocked by ref) sets every code and reads near, ref_lost and the fb count.
```

The datasheet, `doc/datasheet.md`, gives the modes, pins, registers, operating conditions, loop dynamics over N, power, area and the characteristic curves.

## Results

Three corners are signed off: tt (1.80 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). The ring is its drawn layout, extracted by Magic (capacitance only), in every bench that holds it, and every other block is its schematic with junction areas and estimated wire loads. The source column names the bench and its run, and says whether a figure comes from the extracted ring, the schematics, the loop model (with parameters measured on those transistors at the same corner), the RTL or the routed logic. Where a row is printed for every N, the worst value over N is given. Rows that are not met stand in `signoff/pending` with their best figure, cause and the notes that record the attempts.

<!-- generated electrical -->
Not generated yet. After a sign-off run (`make test`), `.venv/bin/python doc/results.py build/signoff --run "WORDS THAT NAME THE RUN"` writes this table.
<!-- end generated electrical -->

Both modes are characterised over N outside CI. The clock sector's runs are in `doc/modes_sector.md` and `doc/mode_change.png` (`make modes-sector`, schematic), and the loop's in `doc/modes_loop.md` (`make -j 4 modes-loop`, transistors with the extracted ring). The shortest benches were run once at the crossings that the specification's ranges allow (`make crossings`, `doc/crossings.md`). The misses in those tables stand in `signoff/pending`.

The loop bench's settling run has a behavioural oscillator and dividers, so its rows (lock, lock_typical) are transistors only for the PFD, pump, filter, DAC, bias and regulator. The step and ripple runs and the power are whole transistor decks. The whole transistor loop from presets is kept as `make loop-whole`, which CI does not run, and its recorded result is in `doc/loop.md`.

## Use

The project runs as root on a Debian machine with `signoff` (the sign-off command of this design flow), ngspice 45, xschem, Magic, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. On a fresh clone two commands set it up and run it:

```
make loop
make test
```

Both first run `make setup`, which installs the Debian packages that the project calls (make, python3-venv and patch) where they are missing, fails on a missing tool, creates the Python environment in `.venv`, netlists the schematics and draws the ring. On a bare machine `apt-get install make` must come first. `make loop` then runs the loop bench at tt (`signoff sim signoff/dorac.toml loop --corner tt`). `signoff sim` exits with an error when a row that it prints is missed, so `make loop` ends in an error while `deterministic_jitter` stands in `signoff/pending`. `make test` runs the pytest cases and then `signoff run` on every configuration in `signoff/`, which is what CI runs. Only a run that ends in SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. After `make test`, `.venv/bin/python doc/results.py build/signoff --run "WORDS THAT NAME THE RUN"` writes the results tables of this file and of the datasheet from that run.

| Command | What it does |
|---|---|
| `make setup` | Debian packages, tool check, Python environment, netlists and the drawn ring |
| `make test` | pytest cases of the measurement code, the model, the logic bench's plant and the results script, then `signoff run` on every configuration (CI) |
| `make loop` | the loop bench at tt |
| `make layout` | draws the ring in Magic (`layout/ring.tcl`) into `build/layout/ring.gds` |
| `make loop-whole` | the whole transistor loop at tt, about an hour of CPU |
| `make logic` | the logic bench (cocotb and Icarus around the loop model) outside sign-off |
| `make logic-params` | the model bench at tt, ss and ff, writing `tests/cases/loop_parameters_*.json`, the logic bench's model parameters |
| `make logic-timing` | synthesis in Yosys and timing in OpenSTA without wires, ahead of the stock flow |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd (`flow/run.sh`), printing the slack at both Liberty corners, the routing violations, the area and a power estimate, about 11 CPU-minutes |
| `make modes-sector` | the clock sector in bypass mode (N = 8 to 11) and resonant mode (N = 12 to 16) at tt, ss and ff, its grid resonances and both mode changes at tt, on the schematic, writing `doc/modes_sector.md` and `doc/mode_change.png`, about 8 CPU-minutes |
| `make -j 4 modes-loop` | the loop in lock at every N in resonant and bypass mode at tt, ss and ff (bench `modes_loop` of `signoff/sweeps/modes.toml`) with the pump bench's nominal spur for every N, writing `doc/modes_loop.md`, about 310 CPU-minutes |
| `make crossings` | the ring, sector, dividers, pump (nominal) and model benches once at the four crossings of `signoff/sweeps/crossings.toml`, two at a time, writing `doc/crossings.md`, about 65 CPU-minutes |

`signoff sim signoff/dorac.toml BENCH --corner CORNER` runs one bench at one corner. The benches are `ring`, `pump`, `sector`, `dividers`, `model`, `loop`, `logic` and `flow`. The sweeps outside sign-off run the same benches at other corners or over N through the configurations in `signoff/sweeps/`, which `make test` does not read. The stock flow's own `make lvs` fails as installed and is not used. `dev/loop_dev.py` runs the whole loop outside sign-off with chosen blocks taken from the behavioural stand-ins in `dev/behavioural.spice`. `doc/plots.py` draws the datasheet's curves from single-corner runs, as the datasheet describes.

## Blocks

Leaf cells are xschem schematics in `xschem/`, and the ring is also drawn, by the Magic script `layout/ring.tcl`, whose extraction every bench simulates. The PLL core (`spice/pll_core.spice`), the sector (`spice/sector.spice`) and the top (`spice/dorac.spice`) are hand-written SPICE above them. The control logic is `rtl/dorac_ctrl.sv`. The benches and the measurement code are in the Python package `dorac/`, and the loop model is `dorac/model.py`.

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

The register port is 8 bits wide and synchronous to the reference (addr[3:0], wdata, we, rdata). The pins, the logic's ports and the registers are listed in `doc/datasheet.md`.

## CI time

The last timed clean-clone run of `.ci/run` was made on commit 10411a1, on an 8-core machine with an empty HOME. It took 72 minutes of wall time and 326 CPU-minutes (the shell's `times`, children included), of which the benches took 282 by their own `cpu_s` figures: loop 117, pump 74 with its ten mismatch samples, ring 39, model 36, sector 8, dividers 6 and logic 2. The loop bench took 2319, 2179 and 2523 s at tt, ss and ff, which is over the 30 CPU-minutes that a bench may take at a corner, and the whole run is over the 180 CPU-minutes that a 2-core machine can finish within CI's 120 minutes. `signoff/pending` records this as `ci_time`.
