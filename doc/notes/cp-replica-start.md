# Pump kicks vctrl when enabled at CLOSE

## Seen

The first whole-loop runs enabled the pump together with the PFD at the release of the preset. Every PFD event then kicked vctrl by 50 to 80 mV, whatever the sign of the phase error, and the charge left on C1 pushed the grid to 851 MHz. A second fb edge fell between two reference edges, `ref_lost` stopped the pump, and the loop never locked (lock error 9.2 ns over the last 40 cycles).

A pump test with ref and fb 0.1 ns apart showed the replica node at 0.43 to 0.69 V while vctrl sat at 1.07 V, so each switch event shared the charge of the source and sink drains (about 0.5 V on 200 fF) with C2. With the pump enabled from the operating point the replica node followed vctrl within 3 mV and the kicks fell to about 2 mV.

## Cause

The replica buffer starts from the disabled state (replica node at the rail) and slews slowly, because its sink is a tail of 1.25 Icp and the replica node carries the drains of every source and sink unit. It had not settled when the first reference edge arrived 17 ns after the enable.

## Fix

The pump is enabled through the whole preset, with the PFD held clear by `arm` low, so its replica buffer has settled before the PFD can switch it. The loop bench does this, and the control logic must enable the pump in POWER, not in CLOSE.
