# Oscillator path: bias, regulator, ring and level shifter

## Design

The ring is three inverter stages on vreg. Every stage has an lvt PMOS (W 16 um, L 0.35 um), an lvt NMOS (W 8 um, L 0.15 um) and an NMOS in series with its source that is gated by en at 1.8 V. Each inverter drives its load node through a res_high_po (W 0.69 um, L 1.2 um, about 1 kOhm), which carries a large share of the stage delay that does not depend on vreg. The load node carries the next gate and a 3-bit binary bank of MIM capacitors (a 3 um square unit, weights 1, 2 and 4). Each bank capacitor has its lower plate on vss and is connected through a transmission gate, whose NMOS is driven by the band bit and whose PMOS is driven by the bit's complement made on vreg. Band 0 is the fastest and band 7 (all bits high) is the slowest. The ring output is buffered by two inverters on vreg.

With en low the first stage is held high and the second low, so the ring stops in the state (high, low, high) and always restarts on the same edge. A pull-down (nfet_01v8, W 1 um, L 0.15 um) on the complement of en sinks about 0.3 mA from vreg while the ring is stopped, so that vreg stays near its regulated level instead of drifting toward the rail.

The regulator is a folded-cascode amplifier with an lvt NMOS input pair (320 uA tail) and lvt PMOS fold sources of 190 uA each. The pair compares vin with five sixths of vreg, taken from a divider of six equal res_high_po units (W 0.35 um, L 3.5 um, about 25 kOhm in all), so vreg is 1.2 times vin. This runs the ring between about 0.97 and 1.55 V, where its frequency is less sensitive to the supply than between 0.8 and 1.3 V. The amplifier's output current flows into a diode-connected lvt PMOS (W 2.33 um) that holds the pass device gate (pgate) one source-gate voltage below the rail. The pass device (W 140 um, L 0.35 um) mirrors that diode 60 times, so pgate follows rail ripple and the pass device sees little of it. About 300 pF of NMOS gate capacitance (L 4 um, for low series resistance) on vreg sets the dominant pole. A 100 uA bleed and the divider's 40 to 60 uA load vreg at all times. All bias currents are copies of the 10 uA at ibias. The input draws no DC current.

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
| ME1 to ME3 | nfet_01v8, W 24 um, L 0.15 um | en gate at 1.8 V, small series drop |
| RS1 to RS3 | res_high_po, W 0.69 um, L 1.2 um | supply-independent share of the delay, short enough for 800 MHz at ss once drawn |
| C10 to C32 | cap_mim_m3_1, 3 um by 3 um, MF 1, 2, 4 | binary band step |
| MS, MT | nfet_01v8 W 2, 4, 8 um and pfet_01v8_lvt of the same W | switch resistance well below the capacitor's |
| MPD | nfet_01v8, W 1 um, L 0.15 um | holds vreg down while the ring is stopped |

## Interface

| signal | level or load |
|---|---|
| ring out | 0 to vreg, drives the level shifter coupling capacitor (about 45 fF) |
| ls out | 0 to vclk |
| ibias_* | 10.4 uA at tt (13.4 uA ss, 8.2 uA ff) into a diode-connected NMOS |
| reg vin | no DC current, 0.8 to 1.3 V |
| reg en low | pass device off, vreg discharged to 0 |
| vreg | 1.2 vin, within the follower offset below |

## Layout

The ring is the one drawn block. `layout/ring.tcl` places its devices with Magic's own SKY130 generators and draws its wires, and `make layout` writes `build/layout/ring.gds`. The three stages stand in a row, each with its inverter, tail, series resistor and band switches in two device rows (PMOS below, NMOS above) and its seven MIM units above the NMOS row. The band bits and the enable run on metal3 tracks above the devices and the band complements below them, and the output buffer closes the row. Every device has its own guard ring (substrate taps on vss, well taps on vreg), and vss is the only ground. Every port is labelled on metal in the top cell.

The layout measures 75.3 um by 50.9 um (3833 um2) and extracts 398 fF of wiring in all, with 15.3, 15.4 and 20.8 fF on the load nodes n1, n2 and n3 (`signoff run signoff/ring.toml --only drc,lvs,pex`). The third node is the longest because its return crosses two stages. Its configuration, `signoff/ring.toml`, holds the ring to zero errors in the kit's KLayout deck and Magic's full rules, to an LVS match with its schematic, and to `ring_range_high` on the extracted ring alone.

![Ring layout](ring_layout.png)

The picture is made by `klayout -b -r doc/layout_plot.py` from the layout that `make layout` writes.

## Results

The figures below are from the ring bench on the schematic, run as `signoff sim signoff/dorac.toml ring --corner tt`, `--corner ss` and `--corner ff`. The crossings come from the same bench in a configuration that adds their corners (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V, fs at 27 C and 1.80 V), run as `signoff sim CONFIG ring --corner NAME`.

The ring bench (dorac/ring.py) runs bias, regulator, ring, level shifter on its own vclkf, and an inv_4 input with 30 fF as load. Frequencies are read at the level shifter output after each vctrl level has settled for 34 ns.

| figure | tt | ss | ff | ff, 125 C, 1.71 V | fs | aim |
|---|---|---|---|---|---|---|
| slowest band at 0.80 V (MHz) | 206.7 | 165.8 | 276.6 | 322.6 | 201.7 | 360 or less at ff |
| fastest band at 1.30 V (MHz) | 1325.8 | 1040.7 | 1678.8 | 1392.9 | 1249.8 | 880 or more at ss |
| least band overlap (%) | 40.3 | 38.9 | 38.5 | 22.2 | 43.3 | 10 or more |
| largest band overlap (%) | 65.5 | 64.4 | 62.4 | 36.7 | 67.9 | 50 or less |
| normalised gain at 800 MHz (1/V) | 1.43 | 1.21 | 1.48 | 0.93 | 1.40 | 1.5 or less |
| band and vctrl of that point | 1, 1.022 V | 0, 0.990 V | 2, 0.999 V | 2, 1.024 V | 1, 1.057 V | |
| follower gain near 1.05 V | 1.167 | 1.147 | 1.171 | 0.967 | 1.141 | 1.08 or more (1.2 times 0.9) |
| follower offset at 0.80 V, band 7 (mV) | 12.5 | 26.5 | 9.2 | 72.5 | 31.0 | |
| regulator bandwidth (MHz) | 44.4 | 28.2 | 54.6 | 14.5 | 32.2 | 30 or more |
| rail rejection at 80 MHz (dB) | -51.6 | -49.8 | -50.4 | -43.0 | -50.1 | -40 or less |
| ring and level shifter power (mW) | 0.58 | 0.53 | 0.64 | 0.92 | 0.68 | 2.3 at tt |
| regulator power with drop (mW) | 1.14 | 1.07 | 1.27 | 1.47 | 1.18 | 1.3 at tt |
| bias power (mW) | 0.094 | 0.094 | 0.100 | 0.133 | 0.096 | 0.15 at tt |
| bench CPU (s) | 486 | 447 | 552 | 569 | 453 | 240 |

The normalised gain is (1/f) df/dvctrl, read 25 mV either side of the vctrl where the band that reaches 800 MHz with vctrl nearest the middle of the window gives 800 MHz. The follower offset is vreg minus 1.2 vctrl. The bandwidth is ln 9 / (2 pi t) for the 10 to 90 % rise time t of vreg after a 20 mV vctrl step at 1.05 V (band 3, ring running), and the time constant handed to the loop model is t / ln 9. Rejection is the 80 MHz component of vreg over that of a 25 mV sine on the rail, with the ring running. The powers are read at the 800 MHz point.

Every range row holds at every corner and crossing that was run, and so does the normalised gain. The largest overlap does not. The slow pairs of bands overlap by more than half because each slow band spans about 2 to 1 over the window while a binary bank's last step is at most 7/6 (see the note "Ring: band overlap above 50 % at the slow end of the bank"). At ff, 125 C and 1.71 V the regulator loses most of its gain (see the note "Regulator: low follower gain at ff, 125 C and 1.71 V"). The ss crossing at -40 C was not run.

Frequency in MHz at tt against vctrl:

| band | 0.80 V | 0.90 V | 1.00 V | 1.10 V | 1.20 V | 1.30 V |
|---|---|---|---|---|---|---|
| 0 | 732 | 877 | 1008 | 1128 | 1237 | 1326 |
| 1 | 537 | 658 | 775 | 889 | 1002 | 1102 |
| 2 | 424 | 525 | 623 | 721 | 819 | 911 |
| 3 | 350 | 435 | 520 | 604 | 689 | 770 |
| 4 | 299 | 373 | 446 | 518 | 589 | 656 |
| 5 | 260 | 325 | 389 | 453 | 515 | 573 |
| 6 | 231 | 289 | 346 | 402 | 457 | 507 |
| 7 | 207 | 259 | 311 | 361 | 410 | 455 |
