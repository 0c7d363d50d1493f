# Pump decks at ff lost their initial vctrl with the rail filters

## Seen

With `vcpf` and `vdivf` placed in the pump bench's supply lines, the bench failed at ff with `pump_charge_1p05_m50ps: vctrl starts at 0.216 V, not at its initial 1.050 V` (`signoff sim signoff/dorac.toml pump --corner ff --samples 0`, schematic). The operating point of every transient deck failed direct Newton, both kinds of gmin stepping and source stepping, and ngspice fell back to its transient operating point, which does not hold the `.ic` on vctrl and the C1 node.

A nodeset of both filtered rails at the supply moved the failure to another deck (`pump_lock_1p30_0`), and an added `.option itl1=300 gminsteps=100` let every deck finish but put some of the static mismatch points into a state with no pump current (`mismatch_pct` 200) and moved the lock ripples at 0.80 and 1.30 V by more than ten times. That option was dropped.

## Cause

The decks without the filters already failed gmin stepping at ff and reached their operating point only by source stepping. With the dac disabled its R-2R ladder floats, held only by the 1 TΩ `rshunt` of every node, and the stepping is then sensitive to any change of the deck. Even a 1 Ω resistor in place of either filter, or a nodeset on the deck without filters, made source stepping fail on some decks. With the dac removed, dynamic gmin stepping converged on every deck tried.

## Fix

The pump bench's supply lines start the dac's ladder nodes and `dacout` at 0 V with a `.nodeset`, which decks without the dac ignore. With it every one of the 14 transient decks of the ff run reached its operating point by dynamic gmin stepping and started at its `.ic` level.
