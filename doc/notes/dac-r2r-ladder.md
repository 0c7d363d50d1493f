# Dac rebuilt as an R-2R ladder

The 64-tap string with its two-level tap tree and NOR4 decoding held 385 devices (146 transistors, 65 resistors, 16 nor4_1 and 23 inv_1). The whole-loop deck evaluates every one of them at each Newton iteration, although the dac is idle after the preset. The dac is now a 6-bit R-2R ladder of 62 devices (15 transistors, 21 res_high_po, 6 nand2_1 and one inv_1).

## Design

Every resistor is the same 560 ohm unit (W=4, L=5.76). Each 2R leg is two units in series, driven by a pfet_01v8_hvt (20 um, mult 8) to the rail and an nfet_01v8 (20 um, mult 3) to a shared return node `vbot`. The ladder output is `dacout` itself, so the ladder alone would give 0 to 63/64 of the rail through 560 ohm. A resistor from `dacout` to `vtop` and one from `dacout` to `vbot` add the 0.42 offset and shrink the span to 0.34 of the rail. The output resistance is 190 ohm.

The first unit of every leg is shortened to L=5.45 (about 25 ohm less), which takes out the mean on-resistance of the leg drivers. Without it the step at code 32 read -0.45 LSB at tt.

A nand2_1 of the code bit and `en` drives both devices of a leg. When `en` is low every leg is pulled to `vbot`, the nfet_01v8 on `vbot` (20 um, mult 12) and the pfet_01v8_hvt on `vtop` (20 um, mult 10) are off, and the whole network floats. No current is drawn and `dacout` is left to the filter.

## Attempts

| build | result |
|---|---|
| legs switched between shared `vtop` and `vbot`, regular 600 um top switch | leakage 189 nA at ss with `dacout` at 1.05 V |
| same, hvt top switch | leakage 3 to 9 nA at ss, but DNL up to -0.43 LSB at ff with switches small enough for that leakage |
| legs driven from the rail through their own hvt devices, shared return only | DNL -0.45 LSB at code 32, about the same at every corner |
| as above, first leg unit shortened by the driver resistance | final build |

The regular pfet_01v8 at L=0.15 leaks about 0.3 nA per um at 125 C, while the hvt device leaks under 0.01 nA per um, so every PMOS whose drain floats with `en` low is hvt. With shared switches at both ends, the current through each switch changes with the code at many transitions, not only the major ones, and the switch resistance needed to keep that below 0.3 LSB made the devices leak too much. Driving the legs straight from the rail leaves only the return switch in the code-dependent path.

## Measured

The levels come from 64 operating points with the codes and `en` driven through kit buffers. Settling is read on C1 and on `vctrl` with preset high, for a full-scale step in either direction, against the level reached after 1 us.

| corner | code 0 / rail | code 63 / rail | DNL (LSB) | INL (LSB) | settling 0 to 63 | settling 63 to 0 | supply current |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.4182 | 0.7616 | -0.16 to +0.20 | 0.00 to +0.29 | 170 ns | 165 ns | 2.2 to 4.0 mA |
| ss, 1.71 V, 125 C | 0.4202 | 0.7629 | -0.19 to +0.24 | 0.00 to +0.36 | 228 ns | 224 ns | 1.7 to 3.2 mA |
| ff, 1.89 V, -40 C | 0.4152 | 0.7598 | -0.12 to +0.14 | -0.04 to +0.17 | 126 ns | 122 ns | 2.7 to 5.0 mA |

The previous string settled in 190 ns at tt, 268 ns at ss and 136 ns at ff.

With `en` low and `dacout` held in the vctrl window, the dac draws the following current out of `dacout` (negative values leave the filter).

| corner | 0.80 V | 1.05 V | 1.30 V |
|---|---|---|---|
| ss | -3.0 nA | -3.9 nA | -5.0 nA |
| tt | | -0.02 nA | |
| ff | | -0.01 nA | |

At ss the junction leakage of the floating drains into the substrate sets this figure, and the hvt drains at the rail push back part of it. The disabled dac presents 1.65 pF on `dacout` at tt.

## In the whole loop

With the ladder in place of the string, the loop bench ran its 100 reference cycles at tt and at ss (`signoff sim signoff/dorac.toml loop`, schematic), where the string DAC had stopped both runs with "Timestep too small" (`doc/notes/loop-idle-dac-timestep.md`, `doc/notes/loop-ss-timestep.md`). At tt the run took 3456 s of CPU with the block measurements, against 42 minutes for 1.65 us of loop alone with the string. The model bench at tt, ss and ff, which reads the DAC levels at each corner, kept every row met (relock at most 1.36 us at tt, 1.66 us at ss, 1.16 us at ff).
