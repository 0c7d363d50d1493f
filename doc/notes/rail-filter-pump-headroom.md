# Pump rail filter and the sources' headroom

## Seen

The first pump rail filter was 100 Ω (two res_high_po of W=5.73, L=2.25) with 1 nF of nfet_01v8 capacitance. In the pump bench at ss its drop was 18.4 mV with the pump steered up at vctrl 1.05 V, and the up and down mismatch at code 4 over the vctrl window grew from 0.76 % to 1.37 % (`signoff sim signoff/dorac.toml pump --corner ss --samples 0`, schematic). The loss was at the top of the window, where the up current at vctrl 1.30 V fell from 35.21 µA to 34.78 µA.

## Cause

The up sources are low-threshold units under a cascode with about 0.25 V across the source (`cp-source-headroom.md`), so at vctrl 1.30 V and a 1.71 V supply they sit close to the edge of saturation. Every millivolt taken from the pump's rail comes out of that headroom. The lead-in run of the loop bench draws 0.35 mA from the pump's supply at ss, about twice the static deck's current, so the drop in the loop is about twice as large.

## Fix

The resistor was cut to 67 Ω (three units of W=5.73, L=2.25) and the capacitance raised to 1.5 nF (9400 units of W=10, L=2), which keeps the time constant at 100 ns at tt. The drop in the pump bench at ss fell to 12.3 mV and the mismatch to 1.16 %. The spur moved from -51.58 to -51.54 dBc and the static offset from -13.0 to -11.9 ps.
