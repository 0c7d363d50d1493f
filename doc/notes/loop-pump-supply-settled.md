# Pump supply current read through the pump's rail filter

## Seen

With the pump on its filtered rail, the loop bench's pump supply figure missed its 2 % at every corner. The clean-clone sign-off run read `step_pump_supply_error_pct` -1.25 % at tt, -0.98 % at ss and -2.98 % at ff, and the ripple run the same within 0.01 %. Before the rail filters it lay within 0.06 %. At ff the bench read -2.63 % before the step and -5.24 % over the lead-in run's last reference period (`signoff sim signoff/dorac.toml loop --corner ff`, extracted ring, the other blocks schematic).

## Cause

The figure took the current at the raw `vdd_cp` pin, which is now the current through `vcpf`'s resistor. The pump's own current is that less the current into the filter's 1.52 nF (ff). The restart set `vcp` from a line through the resistor's current against the rail's slope over 20 ns of an 85 ns settling, which found 0.97 nF and 175.5 uA, so `vcp` started about 0.5 mV high. In the step run's window it fell by 0.065 mV a reference period, and the capacitor supplied 4.9 uA of the pump's current. The pump itself was settled. The resistor's current plus the capacitor's gives 179.2 uA against the pump bench's 179.0 uA, and over the lead-in run 178.8 uA.

The rest of the comparison was like for like to within 0.1 %. Neither switch is on in the window, apart from its last 0.1 ns in the step run, where the fb edge 0.3 ns ahead of the reference opens DN with the PFD armed. The enable and code bits sit at their logic levels in both decks, `ibias_cp` comes from the same bias cell, and vctrl is the window's mean. The pump bench's deck ran at the nominal supply, where the loop's rail sits 1.1 mV lower at ff (0.06 % of the pump's current).

## Fix

- The restarts set `vcp` at the start solution's drop below the rail (10.10 mV at ff). The pump idles in that solution at the same code with vctrl held at its locked level, as in the lead-in run. A probe restart gives the rail's level in the restarts, which lay 0.14 mV below the lead-in run's at ff, and every filtered rail moves with it.
- The figure is the pump's own current, the resistor's current less `vcpf`'s capacitance times `vcp`'s slope. The capacitance is that of the cell alone at the corner, from its drop and its transfer at 2 MHz, and its current is printed as `X_pump_filter_ua`.
- The pump bench's deck runs at the window's mean rail.
- The window ends 0.2 ns before the first reference or fb edge after arm.

Recomputed from the same ff run's waveforms, the pump's own current reads -0.04 % over the lead-in run and +0.20 % before the step. After the fix the bench reads -0.35 %, -0.25 % and -0.06 % before the step and -0.35 %, -0.27 % and -0.37 % before the ripple at tt, ss and ff, with `vcp` drifting by at most 0.013 mV a reference period (`signoff sim signoff/dorac.toml loop --corner X`, extracted ring). The loop document's section "Settled start" holds the rest.
