# coil_on swings with the grid in bypass mode

## Seen

In the mode change runs of `make modes-sector` (bench `sector_mode_change` of `signoff/sweeps/modes.toml` at tt, schematic), `coil_on` swung from about -0.4 V to +0.6 V while the strong leg drove the grid at 550 MHz in bypass mode, and the coil's switch end dipped to about -0.45 V. A kit buf_8 in place of the bench's buf_2 gave the same swing. In resonant mode a buf_2 let `coil_on` reach 2.33 V in the loop bench's lead-in run.

## Cause

Measured on copies of the sector bench's bypass decks at tt (Q 11, schematic, before the gate driver), with the switch gates and the damping pfet gates split onto separate nets and each held either by the bench's buf_2 or by an ideal 0 V source:

| switch gates | damping pfet gates | gate level, 700 MHz (V) | coil end low, 700 MHz (V) | switch current peak, 700 MHz (mA) | buffer current, 700 / 500 MHz (mA) |
|---|---|---|---|---|---|
| buf_2 | buf_2 (as built) | -0.44 to +0.70 | -0.56 | 0.04 | 28.1 / 18.8 |
| buf_2 | 0 V | -0.43 to +0.67 | -0.54 | 0.02 | 27.9 / 18.9 |
| 0 V | buf_2 | -0.31 to +0.28 (damping alone) | -0.47 | 5.7 | 29.6 / 20.8 |
| 0 V | 0 V | 0 | -0.48 | 6.5 | 30.0 / 20.9 |

The switches' own gate-drain capacitance carries the swing. The coil end, a stub of the coil and the open switch near 850 MHz, swings from -0.48 to +2.64 V at 700 MHz, and each open 5000 um switch has 1.23 pF from gate to drain with the drain above ground, rising to 3.7 pF with the drain at -0.45 V (ac run of the device alone, tt). That is about 4.3 pC a half cycle into each gate, 19 mA peak for both, which a buf_8 of a few hundred ohms cannot hold. The damping pfets (34 fF each while on) add little.

The coil end dipping below ground does turn the open switch on once its gate is held. With the gate at 0 V and the coil end at -0.48 V the switch conducts 6.5 mA peak from the midrail into the coil end, and a regular-threshold nfet_01v8 in its place still conducts 6.1 mA. With a buf_2 the gate followed the coil end down and the switch stayed off, which is why the weak driver cost no bypass current.

## Fix

The sector now contains `coildrv` on `vdd_coilsw`, a driver whose final stage (nfet 400 um, pfet 400 um) holds the switch gates within 0.1 V of the rails, and whose weak third stage with a 0.3 pF Miller capacitor slews the gates over about 10 ns. A first cut with a tapered fast chain held the gates as well, but its 0.4 ns gate edge pushed the switches' channel charge into the coil ends at the standby entry, and the coil current after the switches opened was 7.77 mA against the 1 mA of `coil_current_open` (sector bench at tt on that first cut, schematic). The slewed edge gives 0.45 mA.

With the driver the sector bench reads the switch gates from -0.059 to +0.047 V in bypass mode and from 1.762 to 1.840 V in resonant mode at tt, within 0.07 V of the rails at ss and ff too (`signoff sim signoff/dorac.toml sector --corner X --out build/runs/sector_X -j 1` on dd04b7f, schematic). With coil_on on the loop deck's shared logic-high tie and no buffer of its own, the loop bench at tt still locks and holds its rows: lock 19.1 ps, deterministic jitter 5.13 ps, model agreement 4.8 %, ripple-free control 1.12 ps (`signoff sim signoff/dorac.toml loop --corner tt --out build/runs/loop_tt -j 1` on dd04b7f, schematic with the extracted ring). Its whole-deck runs took the same time points and iterations as before.

## Still open

Held at ground, the gate adds the switch's gate-drain capacitance to the coil end and the switch still conducts on the dips: 4.36 mA peak at tt, 3.78 mA at ss and 4.16 mA at ff in bypass mode. Against the buf_2, the bypass buffer current at 700 MHz rose from 28.7 to 30.3 mA at tt, the bypass swing fell from 102.0 to 98.7 % at tt, 96.8 to 91.0 % at ss and 103.0 to 101.8 % at ff, and the coil branches took 14.7 mW instead of 10.4 mW (tt). A damping resistor of 40 or 25 ohm left the coil end at -0.41 and -0.39 V. About 8 ohm across the coil with pass gates four times larger kept the coil end above -0.15 V and the switch off, with 29.3 mA at 700 MHz and 19.6 mA at 500 MHz (tt, scratch decks), but the larger pass gates then pulled the damping gates 0.13 V from the rail. That damping, with its own gate drive, is the next step.
