# Fast-lock switch kick on vctrl

## Seen

When the fast lock ended, the filter's switch put a pulse on vctrl that the regulator passed to the ring, and its area over the next 100 ns stays behind as a phase step. The kick bench below at tt on the filter of c6ec2c7 (vctrl 1.05 V, schematic) read 11.8 mV and 76.8 mV·ns on vctrl and 5.58 mV and 90.5 mV·ns on vreg as the switch opened, with 0.02 fC left on the filter. Its closing read 1.2 mV·ns on vreg.

## Cause

The transmission gate (nfet 12/0.15, pfet 24/0.35) sat between vctrl and R2, with full-size dummies on its inner node. As it opened, the half of its channel charge on the vctrl side went straight onto C2 (2 pF), and only the inner node's half was taken back. The net charge was almost zero, so the model's charge figure missed the pulse, which decays with R C2.

## Fix

The switch now sits on C1's node. R2 (res_high_po 1.41 by 14.6 um, about 3.6 kOhm) runs from vctrl to the inner node nfast, and a small gate (nfet_01v8_lvt 0.6/0.15, pfet_01v8_lvt 5/0.35) joins nfast to nc1. The pfet's well is tied to nc1, so no well junction hangs on vctrl or nfast. The kit's SPICE models do not carry the pfet well-to-substrate junction, so it loads nc1 unseen. Its capacitance is negligible beside C1 (115 pF), but its leakage at 125 C is not in the pump bench's leakage figure. The channel charge leaves mostly towards C1, where a shorted pfet (3.5/0.35, gate on the nfet's drive) takes it back.

Moving the switch alone left the charge that the gate overlap couples onto nfast while the switch is open. It drains through R2 onto vctrl, and with dummies switching together with the switch it drained in opening but was shunted to C1 in closing, so no dummy size served both. The switch is therefore closed only while fast and a copy delayed by about 0.8 ns are both high (NAND then inverter), and two trims on nfast (nfet 0.42/0.15, pfet 1.28/0.35) are driven while either is high (NOR then inverter). The trims switch before the switch closes and after it opens, always with the switch open, and cancel its overlap charge in both directions. The trims were sized over tt, ss and ff at 0.8 and 1.3 V on the filter alone.

With the switch closed the filter fits 0.996, 1.004 and 0.970 of R/sqrt(3) at 1.05 V at tt, ss and ff (`characterise.filter_values` on 3f6f41b). The open filter's three-element fit misses by 0.36 % at ss against 0.002 % before, because R2 and nfast now hang on vctrl.

## Kick bench

`dev/lpf_switch.py` wires filter, dac, idle pump, bias and regulator as in the core, with 1.5 kOhm on vreg for the ring. Each run starts from the operating point at the corner's temperature with vctrl held at its level, and fast falls (opening) or rises (closing) through 300 Ohm with a 100 ps edge two reference cycles later. A run in which fast stays put is subtracted. Peaks and areas are read over five reference cycles (100 ns) from the edge, and the charge left on C1 and C2 ten cycles after it.

`.venv/bin/python dev/lpf_switch.py build/dev_lpf_X X` at tt, ss and ff on 6f5a9b3 and at sf_hot and fs_hot (of the crossings sweep) on acf8c0b, the same filter and bench, schematic. Opening is in the first five value columns and closing in the last five.

| Corner | vctrl (V) | vctrl peak (mV) | vctrl area (mV·ns) | vreg peak (mV) | vreg area (mV·ns) | charge left (fC) | vctrl peak (mV) | vctrl area (mV·ns) | vreg peak (mV) | vreg area (mV·ns) | charge left (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.80 | 0.47 | -0.55 | -0.058 | -0.66 | 0.127 | 0.42 | -0.87 | -0.082 | -1.02 | -0.132 |
| tt | 1.05 | 0.99 | 0.50 | 0.142 | 0.59 | 0.144 | 0.86 | -0.03 | 0.094 | -0.02 | -0.131 |
| tt | 1.30 | 1.28 | -0.26 | 0.121 | -0.31 | 0.210 | 1.29 | 1.14 | 0.137 | 1.27 | -0.186 |
| ss | 0.80 | 0.64 | 0.43 | 0.093 | 0.52 | 0.052 | 0.50 | -1.00 | -0.084 | -1.21 | -0.055 |
| ss | 1.05 | 1.08 | 1.75 | 0.205 | 2.05 | 0.110 | 0.89 | -0.02 | 0.116 | -0.01 | -0.097 |
| ss | 1.30 | 1.29 | 0.18 | 0.078 | 0.13 | 0.198 | 1.27 | 1.29 | 0.076 | 1.11 | -0.176 |
| ff | 0.80 | 0.40 | -0.87 | -0.100 | -1.04 | 0.188 | 0.41 | -0.81 | -0.084 | -0.95 | -0.189 |
| ff | 1.05 | 0.85 | -1.07 | -0.130 | -1.28 | 0.178 | 0.92 | -0.06 | 0.083 | -0.07 | -0.172 |
| ff | 1.30 | 1.39 | -0.38 | 0.123 | -0.47 | 0.234 | 1.42 | 0.96 | 0.159 | 1.13 | -0.206 |
| sf_hot | 0.80 | 0.45 | -0.53 | 0.051 | -0.63 | 0.054 | 0.38 | -1.16 | -0.100 | -1.37 | -0.058 |
| sf_hot | 1.05 | 0.87 | 0.65 | 0.136 | 0.76 | 0.100 | 0.77 | -0.24 | 0.084 | -0.27 | -0.101 |
| sf_hot | 1.30 | 1.17 | 0.22 | 0.045 | 0.13 | 0.187 | 1.16 | 1.11 | 0.043 | 0.83 | -0.172 |
| fs_hot | 0.80 | 0.96 | -0.69 | 0.105 | -0.84 | 0.004 | 0.94 | -0.36 | 0.086 | -0.43 | -0.005 |
| fs_hot | 1.05 | 1.45 | 1.07 | 0.213 | 1.25 | 0.099 | 1.34 | 0.84 | 0.168 | 0.99 | -0.075 |
| fs_hot | 1.30 | 1.62 | -0.79 | 0.082 | -0.74 | 0.214 | 1.72 | 2.03 | 0.107 | 1.80 | -0.198 |

Every vreg area is within 2.1 mV·ns, against 90.5 mV·ns before, and every charge left within 0.24 fC. The bias and regulator were settled, since vreg moved at most 14 uV (fs_hot) over the window in the runs where fast stays put. The model bench at tt on 3f6f41b (`signoff sim signoff/dorac.toml model --corner tt -j 1`) reads a fast R of 2.296 kOhm against 2.305 kOhm for R/sqrt(3), a switch charge of 0.215 fC (0.027 fC before), fast phase margins of 51.8 to 53.3 degrees, relock 0.72 to 0.90 us and relock_stale 1.44 us, the same as before within 0.02 us.

The loop bench at tt on 3f6f41b (`signoff sim signoff/dorac.toml loop --corner tt -j 1`, transistors with the extracted ring, 1911 s of CPU on a loaded machine) reads lock 18.96 ps, model agreement 4.65 %, deterministic jitter 5.33 ps, power 2.73 mW, count 0 and a correction of the right sign, all met, and ripple-free jitter 1.08 ps against 1 ps, a row already pending at 1.18 ps.
