# Oscillator path: bias, regulator, ring and level shifter

## Design

The ring is three inverter stages on vreg. Every stage has an lvt PMOS (W 16 um, L 0.35 um), an lvt NMOS (W 12 um, L 0.3 um) and an NMOS in series with its source that is gated by en at 1.8 V. A fixed MIM capacitor of about 30 fF and a 3-bit binary bank of MIM capacitors (about 10, 20 and 40 fF) load every stage node. Each bank capacitor has its lower plate on vss and is connected through a transmission gate, whose NMOS is driven by the band bit and whose PMOS is driven by the bit's complement made on vreg. Band 0 is the fastest and band 7 (all bits high) is the slowest. The ring output is buffered by two inverters on vreg.

With en low the first stage is held high and the second low, so the ring stops in the state (high, low, high). The first stage starts to fall as soon as en rises, so the ring always starts on the same edge.

The regulator is a folded-cascode amplifier with an lvt NMOS input pair (240 uA tail) and lvt PMOS fold sources of 140 uA each. Its output current flows into a diode-connected lvt PMOS (W 2.33 um) that holds the pass device gate (pgate) one source-gate voltage below the rail. The pass device (W 140 um, L 0.35 um) mirrors that diode 60 times, so pgate follows rail ripple and the pass device sees little of it. About 300 pF of NMOS gate capacitance (L 4 um, for low series resistance) on vreg sets the dominant pole. A 100 uA sink on vreg keeps the pass device out of weak inversion at the slowest band. All bias currents are copies of the 10 uA at ibias. The input draws no DC current.

The level shifter is described in the note on its AC-coupled input (doc/notes). The bias cell is a constant-gm (beta multiplier) core with a 4:1 NMOS ratio and a res_high_po of about 9 kOhm, a start-up kick that releases once the core conducts, and three 1:1 lvt PMOS copies of 10 uA.

## Ports

| cell | ports |
|---|---|
| ring | vreg band0 band1 band2 en out vss |
| reg | vin vreg en ibias vdd vss |
| ls | in en out vreg vclk vss |
| bias | en ibias_cp ibias_reg ibias_ls vdd vss |

## Interface

| signal | level or load |
|---|---|
| ring out | 0 to vreg, drives the level shifter coupling capacitor (about 45 fF) |
| ls out | 0 to vclk, duty 49 to 50 %, about 200 ps after ring out at tt |
| ibias_* | 10.4 uA at tt (13.4 uA ss, 8.2 uA ff) into a diode-connected NMOS |
| reg vin | no DC current, 0.8 to 1.3 V |
| reg en low | pass device off, vreg discharged to 0 within 3 us, supply current 0.3 uA |
| vreg | within 12 mV of vctrl at tt under the ring load |

## Results

The figures below are from `signoff sim signoff/dorac.toml ring --corner tt,ss,ff` on the schematic, and the sign-off run gave the same range, overlap, follower gain, rejection and normalised gain to the digits shown.

The ring bench (dorac/ring.py) runs bias, regulator, ring, level shifter on its own vclkf, and an inv_4 input with 30 fF as load. Frequencies are read at the level shifter output after each vctrl level has settled.

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| slowest band at 0.80 V (MHz) | 282 | 244 | 355 | 360 or less at ff |
| fastest band at 1.30 V (MHz) | 1482 | 1143 | 1920 | 880 or more at ss |
| least band overlap (%) | 91.9 | 80.8 | 96.9 | 10 or more |
| follower gain near 1.05 V | 0.967 | 0.957 | 0.970 | 0.9 or more |
| regulator bandwidth (MHz) | 51.3 | 35.5 | 59.6 | 30 or more |
| rail rejection at 80 MHz (dB) | -46.0 | -48.2 | -44.0 | -40 or less |
| normalised gain at 800 MHz (1/V) | 2.11 | 1.77 | 2.34 | about 1.5 |
| ring and level shifter power (mW) | 0.66 | 0.56 | 0.71 | 2.3 at tt |
| regulator power with drop (mW) | 1.03 | 0.94 | 1.15 | 1.3 at tt |
| bias power (mW) | 0.094 | 0.094 | 0.100 | 0.15 at tt |

The bandwidth is ln 9 / (2 pi t) for the 10 to 90 % rise time t of vreg after a 20 mV vctrl step at 1.05 V (band 3, ring running), and the time constant handed to the loop model is t / ln 9. Rejection is the 80 MHz component of vreg over that of a 25 mV sine on the rail, with the ring running. The powers are read at the 800 MHz point.

Frequency in MHz at tt against vctrl:

| band | 0.80 V | 0.90 V | 1.00 V | 1.10 V | 1.20 V | 1.30 V |
|---|---|---|---|---|---|---|
| 0 | 510 | 705 | 905 | 1106 | 1304 | 1482 |
| 1 | 458 | 637 | 823 | 1014 | 1204 | 1378 |
| 2 | 415 | 579 | 753 | 932 | 1113 | 1279 |
| 3 | 379 | 531 | 693 | 862 | 1034 | 1195 |
| 4 | 350 | 491 | 641 | 799 | 961 | 1112 |
| 5 | 324 | 456 | 597 | 746 | 899 | 1043 |
| 6 | 302 | 425 | 557 | 697 | 842 | 979 |
| 7 | 282 | 398 | 523 | 655 | 792 | 924 |
