# Ring start drives the grid through the decoupling resonance

## Seen

In resonant mode the wake deck enabled the sector buffer with its strong leg at the wake, with the coils closed. While vreg and the ring's frequency climbed from zero, the grid was driven through the resonance of the coils and switches with the grid and midrail capacitance near 186 MHz. The first wake deck, which still starts that way, reads the following before the strong leg turns off (model bench, `signoff sim signoff/dorac.toml model --corner X`, schematic sector with the extracted ring).

| | tt | ss | ff |
|---|---|---|---|
| peak current, each coil (mA) | 56.3 | 55.2 | 66.1 |
| midrail, lowest (V) | -0.005 | 0.000 | -0.009 |
| midrail, highest (V) | 1.21 | 1.20 | 2.29 |

A hand estimate from the network's impedance at the resonance (about 4.5 ohm with a Q near 1.2) gave about 75 mA a coil and a midrail from -0.4 to 2.1 V. The deck reads less. The midrail's lowest level stops near ground, where the switches' junctions start to conduct. Even so, at ff the midrail rises 1.4 V above its level, and the coils carry about four times their running current at 800 MHz.

## Cause

The fundamental of the buffer's full-swing output sits on the resonance for as long as the ring's frequency takes to pass it, and nothing in the network damps it in resonant mode.

## Fix

In resonant mode a ring start keeps `strong` low and enables the sector buffer only after the wake bench's start delay, rounded up to a reference edge (140 ns at tt and ff, 200 ns at ss). The ring then runs within 5 % of its band, far above the resonance. The coil switches close at the wake with the grid hold released, and the grid follows the midrail through the coils in about 40 ns.

The grid deck runs that sequence to 60 ns past the buffer's start, in the same model bench runs.

| | tt | ss | ff |
|---|---|---|---|
| peak current, each coil, from the wake (mA) | 16.4 | 14.3 | 21.2 |
| midrail, lowest (V) | 0.79 | 0.70 | 0.73 |
| midrail, highest (V) | 0.99 | 0.93 | 1.05 |
| peak current, each coil, before the buffer starts (mA) | 0.51 | 0.39 | 0.67 |

The peak comes in the buffer's first 5 ns, 10 to 25 % above the running peak at 800 MHz (14.7 mA at tt, 12.2 mA at ss, 17.0 mA at ff). The grid deck's ring-to-tap delay after the buffer's start also replaces the strong leg's turn-off in the model's edge shift, since the strong leg no longer turns on at a ring start in resonant mode. The grid deck took the bench's wake decks from 72 s to 94 s of CPU at tt.
