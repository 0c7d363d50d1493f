# coil_on swings with the grid in bypass mode

## Seen

In the mode change runs of `make modes-sector` (bench `sector_mode_change` of `signoff/sweeps/modes.toml` at tt, schematic), `coil_on` swings from about -0.4 V to +0.6 V while the strong leg drives the grid at 550 MHz in bypass mode, and the coil's switch end dips to about -0.45 V (`doc/mode_change.png`, left panel after the restart). With the switch's source below ground and its gate above it, the open switch is partly on for part of each cycle. A run at tt and N = 11 with a kit buf_8 in place of the bench's buf_2 on `coil_on` gave the same swing and a buffer current of 20.9 mA against 20.7 mA. That run was not kept.

## Cause

Not measured. With the coil switches open, the two damping pass gates (pfets of 48 um, gate on `coil_on`, channel on the grid side) are on and couple the grid's full swing into `coil_on`, and the switches' own gate capacitance couples the coil end. That the stronger driver did not reduce the swing points to resistance between the driver and the gates, or to the coil end pulling the switch's channel, rather than to the driver itself.

## Fix

None yet. The swing of `coil_on` and of the coil end in bypass mode is listed in `signoff/pending` as `sector_bypass_coil_on_swing`, beside `sector_bypass_coil_loss`, whose extra bypass current it may explain.
