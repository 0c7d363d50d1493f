# Ring layout: band capacitors too close

## Seen

Magic's full DRC flagged capm.11 (MIM capacitor to unrelated metal3 under 1.34 µm) and met3.3d between the arrays of one stage, which were placed 5.2 µm apart.

## Cause

Each array's metal3 bottom plate extends 1.66 µm right of the capacitor to carry the bottom-plate via3 column, so at a 5.2 µm pitch the next array's capacitor sat 0.54 µm from it. The kit counts the neighbouring bottom plate as unrelated metal3 although it is also vss.

## Fix

The three arrays of a stage sit 6.0 µm apart, which leaves 1.84 µm between a capacitor and the next plate. The bit 2 array stays directly above its switch, so its switch node rises straight to it on metal4, and bits 0 and 1 turn left at two heights so that their metal4 paths do not cross.
