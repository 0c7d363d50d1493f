# Ring layout: larger bank units and the lower-plate join

## Seen

With the lower plates moved from vss to the load node, Magic's full DRC flagged capm.11 (MIM capacitor to unrelated metal3 under 1.34 um) twice. Square units of 3.6 um gave 414 errors between the arrays of a stage, and a metal3 strip joining the three lower plates of a stage 0.95 um below the capacitors gave 30.

## Cause

A 3.6 um unit widens each array's metal3 plate by 0.6 um, so at the 6.0 um array pitch a capacitor sat 0.74 um from the next plate. The joining strip counts as unrelated metal3 wherever it runs under another array's capacitor, and it could not drop further without coming within 0.3 um of the enb track.

## Fix

The units keep their 3 um width and grow to 4.32 um along the column, which gives the area of a 3.6 um square at the old array pitch. The lower plates of a stage are joined on metal2 below the arrays, through the via2 on each plate's tab, and one metal2 riser between the bit 0 and bit 1 switches takes them down to the stage's n trunk in the gap.
