# Oscillator path: bias, regulator, ring and level shifter

## Design

The ring is three inverter stages on vreg. Every stage has an lvt PMOS (W 16 um, L 0.35 um), an lvt NMOS (W 8 um, L 0.15 um) and an NMOS tail in series with its source. Each inverter drives its load node through a res_high_po (W 0.69 um, L 1.2 um, about 1 kOhm), which carries a large share of the stage delay that does not depend on vreg. The load node carries the next gate and a 3-bit binary bank of MIM capacitors (a 3 um by 4.32 um unit, weights 1, 2 and 4). Each bank capacitor has its lower plate on the load node and its upper plate on a plate node, which an NMOS switch ties to vss while the band bit is high. While the bit is low the switch is off and a minimum-size lvt PMOS keeper between the load node and the plate node holds the plate at the node's DC level, so the plate follows the node between 0 and vreg and the capacitor carries almost no charge. Band 0 is the fastest and band 7 (all bits high) is the slowest. The ring output is buffered by two inverters on vreg.

No gate in the ring is driven from the logic's rail. Each of band0 to band2 and en enters one minimum-size inverter on vreg, whose output (bandb0 to bandb2, enb) drives a second inverter on vreg. The second inverters' outputs (band0_vreg to band2_vreg, en_vreg) drive the band switches with their keepers, the stage tails and the n1 pull-up, and enb drives the n2 pull-down and the vreg pull-down. A 1.8 V logic high holds the first inverter's PMOS off with its gate above vreg, so the logic's high level reaches no gate of the oscillator itself. The switches sit on the plate's vss side because their gates now reach only vreg. A transmission gate on the load node, with its NMOS gated at vreg, conducted poorly near mid-rail at the bottom of the vreg window and stopped the slow bands (see the note "Ring: band transmission gates stalled with their NMOS gates on vreg").

The table shows the effect on the extracted ring alone, with vreg held by an ideal source and the band bits driven by a kit buffer on a rail of their own, first at the logic supply and then 50 mV above it. The former design is commit 78f7743, whose NMOS band switches took their gates from the bits. Each row is `.venv/bin/python dev/band_level.py FOLDER CORNER BAND VREG`, where FOLDER holds the output of `signoff sim signoff/ring.toml ring --corner CORNER --out FOLDER` on that commit and on this one.

| corner, band, vreg | former (MHz) | former, bits 50 mV up (MHz) | change (%) | present (MHz) | present, bits 50 mV up (MHz) | change (%) |
|---|---|---|---|---|---|---|
| tt, band 1, 1.32 V | 810.74 | 804.73 | -0.741 | 762.35 | 762.35 | 0.000 |
| ff, band 2, 1.25 V | 806.29 | 803.33 | -0.368 | 774.68 | 774.68 | 0.000 |

The present ring reads the same to the 1 kHz that the script prints, because the bits now reach only the gates of the first inverters, whose outputs rest at vreg or vss.

With en low the first stage is held high and the second low, so the ring stops in the state (high, low, high) and always restarts on the same edge. A pull-down (nfet_01v8, W 1 um, L 0.15 um) on enb sinks about 0.3 mA from vreg while the ring is stopped, so that vreg stays near its regulated level instead of drifting toward the rail.

The regulator is a folded-cascode amplifier with an lvt NMOS input pair (320 uA tail) and lvt PMOS fold sources of 190 uA each. The pair compares vin with five sixths of vreg, taken from a divider of six equal res_high_po units (W 0.35 um, L 3.5 um, about 25 kOhm in all), so vreg is 1.2 times vin. This runs the ring between about 0.97 and 1.55 V, where its frequency is less sensitive to the supply than between 0.8 and 1.3 V. The amplifier's output current flows into a diode-connected regular-threshold PMOS (W 1.93 um, L 0.25 um, 20 uA standing current) that holds the pass device gate (pgate) one source-gate voltage below the rail. The pass device (pfet_01v8, W 116 um in 29 fingers, L 0.25 um) mirrors that diode 60 times, so pgate follows rail ripple and the pass device sees little of it. The regular threshold keeps pgate far enough below the rail for the fold sources and the output cascode to stay in saturation at 1.71 V and 125 C. With lvt devices pgate sat only 0.40 V below the rail there and the cascode was in triode (note "Phase margin under 55 degrees at the hot crossings with low R and C"). About 300 pF of NMOS gate capacitance (L 4 um, for low series resistance) on vreg sets the dominant pole. A 100 uA bleed and the divider's 40 to 60 uA load vreg at all times. All bias currents are copies of the 10 uA at ibias. The input draws no DC current.

The level shifter is described in the note on its AC-coupled input (doc/notes). The bias cell is a constant-gm (beta multiplier) core with a 4:1 NMOS ratio and a res_high_po of about 9 kOhm, a start-up kick that releases once the core conducts, and three 1:1 lvt PMOS copies of 10 uA. The start-up pull-up is one pfet_01v8 of W 0.42 um and L 10 um, inside a model bin that BSIM4's parameter check accepts.

## Ports

| cell | ports |
|---|---|
| ring | vreg band0 band1 band2 en out vss |
| reg | vin vreg en ibias vdd vss |
| ls | in en out vreg vclk vss |
| bias | en ibias_cp ibias_reg ibias_ls vdd vss |

## Devices of the ring

| device | size | reason |
|---|---|---|
| MP1 to MP3 | pfet_01v8_lvt, W 16 um, L 0.35 um | strong beside the series resistor |
| MN1 to MN3 | nfet_01v8_lvt, W 8 um, L 0.15 um | balances the PMOS |
| ME1 to ME3 | nfet_01v8, W 24 um, L 0.15 um | small series drop with the gate on vreg |
| RS1 to RS3 | res_high_po, W 0.69 um, L 1.2 um | supply-independent share of the delay, short enough for 800 MHz at ss once drawn |
| C10 to C32 | cap_mim_m3_1, 3 um by 4.32 um, MF 1, 2, 4 | binary band step |
| MS10 to MS32 | nfet_01v8, W 2, 4, 8 um, L 0.15 um | plate to vss, switch resistance well below the capacitor's |
| MT10 to MT32 | pfet_01v8_lvt, W 0.42 um, L 0.35 um | keeper, sets only the DC level of an idle plate |
| MPI0 to MPI2, MPI | pfet_01v8_lvt, W 0.42 um, L 0.35 um | first inverter on vreg, static |
| MNI0 to MNI2, MNI | nfet_01v8, W 0.42 um, L 0.15 um | first inverter on vreg, static |
| MPV0 to MPV2, MNV0 to MNV2 | as MPI and MNI | band gate drivers, switch only on a band change |
| MPVE | pfet_01v8_lvt, W 4 um, L 0.35 um | raises en_vreg across 72 um of tail gate at start |
| MNVE | nfet_01v8, W 1 um, L 0.15 um | pulls en_vreg down to stop the ring |
| MPE, MND | pfet_01v8_lvt W 0.5 um, nfet_01v8 W 0.42 um | hold n1 high and n2 low while stopped |
| MPD | nfet_01v8, W 1 um, L 0.15 um | holds vreg down while the ring is stopped |

## Interface

| signal | level or load |
|---|---|
| ring band0 to band2, en | 1.8 V logic, each loaded by one minimum-size inverter on vreg |
| ring out | 0 to vreg, drives the level shifter coupling capacitor (about 45 fF) |
| ls out | 0 to vclk |
| ibias_* | 10.4 uA at tt (13.4 uA ss, 8.2 uA ff) into a diode-connected NMOS |
| reg vin | no DC current, 0.8 to 1.3 V |
| reg en low | pass device off, vreg discharged to 0 |
| vreg | 1.2 vin, within the follower offset below |

## Layout

The ring is the one drawn block. `layout/ring.tcl` places its devices with Magic's own SKY130 generators and draws its wires, and `make layout` writes `build/layout/ring.gds`. The three stages stand in a row, each in two device rows (PMOS below, NMOS above) with its inverter, tail and series resistor, its band switches in the NMOS row and their keepers below them in the PMOS row, and its seven MIM units above the NMOS row. The lower plates of a stage are joined on metal2 just below its arrays and reach the stage's load node through one metal2 riser between the bit 0 and bit 1 switches. The vreg copies of the band bits and of en run on metal3 tracks above the devices (to the switches and the tails) and again below them (to the keepers and the n1 pull-up), with enb above. The output buffer follows the third stage, and the eight gate inverters and the vreg pull-down close the row. The logic inputs band0 to band2 and en are metal2 pins on the top edge, each over its first inverter, so they reach no other gate. Every device has its own guard ring (substrate taps on vss, well taps on vreg), and vss is the only ground. The rings of the tail, resistor and switches carry the vss metal, while the stage NMOS rings stand 0.5 um from the tail rings and reach vss through the substrate alone (see the note "Ring layout: abutted guard rings"). Every port is labelled on metal in the top cell.

The layout measures 85.7 um by 56.2 um (4815 um2) and extracts 466 fF of wiring in all, with 31.5, 31.5 and 37.0 fF on the load nodes n1, n2 and n3 (`signoff run signoff/ring.toml --only drc,lvs,pex`). About 14 fF of each is coupling to the plate nodes, which follow the load node while their bit is low, and about 10 fF goes to vss, 7 fF more than with the lower plates on vss. The third node is the longest because its return crosses two stages. Its configuration, `signoff/ring.toml`, holds the ring to zero errors in the kit's KLayout deck and Magic's full rules, to an LVS match with its schematic, and to `ring_range_high` and `band_order` on the extracted ring alone. Its two planted faults, a band switch gate left open in the drawing (`tests/faults/layout_gate.patch`) and two bank weights exchanged (`tests/faults/band_weights.patch`), must be caught by LVS and by `band_order`.

![Ring layout](ring_layout.png)

The picture is made by `klayout -b -r doc/layout_plot.py` from the layout that `make layout` writes.

## Results

The ring in every bench is the extracted layout (capacitance only, from `build/layout/ring.gds`); bias, regulator and level shifter are schematics. The figures below are from the ring bench, run as `signoff sim signoff/dorac.toml ring --corner CORNER`. The crossings (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V) come from the same bench, run as `signoff sim signoff/sweeps/crossings.toml ring --corner ss_cold --samples 0 -j 1` and the same with `--corner ff_hot_low`.

The ring bench (dorac/ring.py) runs bias, regulator, ring, level shifter on its own vclkf, and an inv_4 input with 30 fF as load. Frequencies are read at the level shifter output after each vctrl level has settled for 34 ns, over 15 ns. A band whose read window holds fewer than two periods is run again with every window twice and then four times as long. A band in which vreg moves 5 mV or more across a window (about 0.5 % of the frequency) is run again with every wait twice and then four times as long, and the bench fails when either count runs out. The regulator step is read over 15 ring periods before the step and 21 after it, at the frequency of band 3 at 1.05 V from the tuning table. Where vreg drifts 0.1 mV or more across either read, the waits before and after the step are doubled, up to four times.

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | aim |
|---|---|---|---|---|---|---|
| slowest band at 0.80 V (MHz) | 202.7 | 160.5 | 278.8 | 115.7 | 347.0 | 400 or less |
| fastest band at 1.30 V (MHz) | 1097.3 | 863.8 | 1389.9 | 947.9 | 1179.0 | 800 or more |
| vreg at 1.30 V, band 0 (V) | 1.542 | 1.528 | 1.546 | 1.492 | 1.519 |  |
| least band overlap (%) | 51.7 | 44.5 | 53.6 | 66.4 | 30.6 | 10 or more |
| largest band overlap (%) | 68.9 | 61.2 | 69.3 | 88.6 | 39.0 | 50 or less |
| normalised gain at 800 MHz (1/V) | 1.45 | 0.90 | 1.34 | 1.38 | 0.77 | 1.5 or less |
| band and vctrl of that point | 0, 0.997 V | 0, 1.189 V | 2, 1.065 V | 0, 1.110 V | 2, 1.117 V | |
| follower gain near 1.05 V | 1.165 | 1.148 | 1.168 | 1.168 | 0.998 | 1.08 or more |
| follower offset at 0.80 V, band 7 (mV) | 12.0 | 25.7 | 8.8 | 5.5 | 69.6 |  |
| regulator bandwidth (MHz) | 44.5 | 28.8 | 54.2 | 32.8 | 15.0 | 30 or more |
| rail rejection at 80 MHz (dB) | -51.3 | -50.2 | -49.5 | -50.7 | -43.1 | -40 or less |
| ring and level shifter power (mW) | 0.59 | 0.84 | 0.84 | 0.60 | 1.19 | 2.3 at tt |
| regulator power with drop (mW) | 1.16 | 1.10 | 1.33 | 0.80 | 1.56 | 1.3 at tt |
| bias power (mW) | 0.095 | 0.094 | 0.102 | 0.064 | 0.134 | 0.15 at tt |
| bench CPU (s) | 369 | 295 | 451 | 296 | 394 |  |

The normalised gain is (1/f) df/dvctrl, read 25 mV either side of the vctrl where the band that reaches 800 MHz with vctrl nearest the middle of the window gives 800 MHz. The follower offset is vreg minus 1.2 vctrl. The bandwidth is ln 9 / (2 pi t) for the 10 to 90 % rise time t of vreg after a 20 mV vctrl step at 1.05 V (band 3, ring running), and the time constant handed to the loop model is t / ln 9. Rejection is the 80 MHz component of vreg over that of a 25 mV sine on the rail, with the ring running. The powers are read at the 800 MHz point.

Every range row and the normalised gain hold at every corner and crossing that was run. At the other two crossings of `signoff/sweeps/crossings.toml` (ss_low_rc and ff_high_rc, same command) the normalised gain is 1.19 per volt at both and the largest overlap 65.1 and 62.7 %. The largest overlap misses everywhere but at ff, 125 C and 1.71 V, and the regulator bandwidth misses its aim at ss (28.8 MHz, 29.2 MHz with the former bank). Band 0 runs about 9 % slower than with the former bank (1202.4, 942.1 and 1530.0 MHz at 1.30 V at tt, ss and ff), because the lower plates add about 7 fF to vss on every load node, so at ss only band 0 reaches 800 MHz. The slow pairs of bands overlap by more than half because each slow band spans about 2 to 1 over the window while a binary bank's last step is at most 7/6 (see the note "Ring: band overlap above 50 % at the slow end of the bank"). At ff, 125 C and 1.71 V the regulator loses most of its gain (see the note "Regulator: low follower gain at ff, 125 C and 1.71 V").

The ring's output net runs outside the drawn cell to the level shifter, so `ring_out` carries an estimated 15 fF of wire in every deck that holds both. The table above was run before that estimate was added. With it, the ring bench at tt read 202.7 MHz in the slowest band, 1096.2 MHz in the fastest, a largest overlap of 68.9 %, a normalised gain of 1.45 per volt and 0.61 mW for the ring and level shifter, against 0.59 mW without it (`signoff sim signoff/dorac.toml ring --corner tt -j 1`, extracted ring). ss and ff have not been run again.

## Schematic against layout

The drawn ring runs at about 0.70 of its schematic in its fastest band (0.79 with the former bank), because its load nodes carry 32 to 37 fF of wiring (15 to 21 fF with the former bank), most of the increase from the lower plates and their joins. Its first extraction ran at 0.75 with the 2 um series resistors, which left ss below 800 MHz, so the resistors were shortened to 1.2 um in both (see the note "Ring: the extracted ring a quarter slower than its schematic"). Both columns below hold the 1.2 um resistors; the schematic has no wiring of its own, and the level shifter, regulator and bias are schematics in both. The ring alone is the configuration `signoff/ring.toml`, whose bench holds vreg at the value in the third row of the table above and loads the ring with the level shifter.

| figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| ring alone, band 0 at the top of vreg (MHz) | 1572.8 | 1097.4 | 1236.2 | 863.6 | 1981.9 | 1389.7 |
| fastest band at 1.30 V (MHz) | 1573.4 | 1097.3 | 1236.6 | 863.8 | 1983.0 | 1389.9 |
| slowest band at 0.80 V (MHz) | 232.6 | 202.7 | 184.5 | 160.5 | 319.0 | 278.8 |
| least band overlap (%) | 40.3 | 51.7 | 33.9 | 44.5 | 42.9 | 53.6 |
| largest band overlap (%) | 66.8 | 68.9 | 58.7 | 61.2 | 68.0 | 69.3 |
| normalised gain at 800 MHz (1/V) | 1.30 | 1.45 | 1.15 | 0.90 | 1.29 | 1.34 |
| ring and level shifter power (mW) | 0.69 | 0.59 | 0.64 | 0.84 | 0.88 | 0.84 |
| ring bench CPU (s) | 264 | 369 | 190 | 295 | 302 | 451 |

The schematic columns come from `signoff sim signoff/dorac.toml ring --corner CORNER --schematic` and `signoff sim signoff/ring.toml ring --corner CORNER --schematic`, the extracted ones from the same commands without `--schematic`. The extracted netlist splits every multi-finger device into its fingers, which is where most of the extra CPU goes.

Frequency in MHz at tt against vctrl, extracted ring:

| band | 0.80 V | 0.90 V | 1.00 V | 1.10 V | 1.20 V | 1.30 V |
|---|---|---|---|---|---|---|
| 0 | 545 | 681 | 803 | 914 | 1015 | 1097 |
| 1 | 445 | 561 | 666 | 763 | 851 | 924 |
| 2 | 366 | 464 | 554 | 638 | 714 | 778 |
| 3 | 319 | 406 | 487 | 562 | 632 | 689 |
| 4 | 274 | 350 | 421 | 487 | 548 | 598 |
| 5 | 246 | 315 | 379 | 440 | 496 | 542 |
| 6 | 221 | 283 | 341 | 396 | 447 | 489 |
| 7 | 203 | 260 | 314 | 365 | 412 | 452 |
