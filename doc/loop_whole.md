# Whole transistor loop from presets

`make loop-whole` runs the whole transistor loop at N = 16 in resonant mode from the presets that the model's calibration chooses at tt, ss and ff, three `signoff sim` runs side by side with one ngspice thread each (`signoff sim signoff/sweeps/loop_whole.toml loop_whole --corner X`). Each run measures the blocks as the model bench does, solves the whole deck at the corner, releases the preset and the dividers and places the first reference edge 2 ns before the first fb edge. The loop then runs for 150 reference cycles at 50 steps a grid cycle. A run whose transient stops with its time step too small is repeated once at 60 steps a grid cycle with source edges of whole steps (the note "Whole loop at ss stopped by its time step").

The model is started from the same state: the same band, DAC and pump codes, vctrl 1 ns before the first reference edge on both filter nodes, and the same first phase error. The dac is switched off 20 ns after the preset release, as in the transistor deck, and its bleed into C1 runs from that instant.

| Figure | Definition |
|---|---|
| within 100 ps from cycle | the first reference cycle from which every PFD phase error stays within 100 ps, the first comparison being cycle 0 |
| undershoot | the error furthest past zero, on the side opposite to the first error, after the first crossing |
| largest error, last 40 cycles | largest absolute error over cycles 110 to 149, the lock row's measure |
| mean error, last 10 cycles | the settled mean, which the static offset sets |
| agreement | the model's cycle against the transistors', as a share of the transistors' cycle |

The configuration `signoff/sweeps/loop_whole.toml` holds only this run's rows: the lock error (100 ps) and the agreement (20 %) are judged, the other figures are printed. The run is outside CI. It costs 45 to 60 CPU-minutes a corner, most of it in the 3 us transient, and the runs take about an hour side by side.

## Results

