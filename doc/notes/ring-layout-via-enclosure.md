# Ring layout: vias drawn without their metal

## Seen

The first run of `make layout` followed by Magic's full DRC (`drc style drc(full)`, `drc check`) on `build/layout/ring.mag` reported 2813 errors. Most were via1, via2 and via3 enclosure (via.5a, via2.4a, met3.4, met4.3), with metal1 areas under 0.083 µm² on the switch gate contacts and metal3 areas under 0.24 µm² on the switch-node via stacks.

## Cause

Magic's SKY130 technology draws a via as its cut plus a fixed border (0.26 µm for via1, 0.28 µm for via2, 0.32 µm for via3), and the metals around it must still be drawn. The layout painted the via alone. Via1 and via2 need their lower metal to overhang by 0.03 and 0.045 µm along one axis, via2 needs 0.025 µm of metal3 on every side, and via3 needs 0.03 µm of metal3 along one axis and 0.005 µm of metal4 all round. A single generated gate contact (0.29 by 0.23 µm) with a via1 on it stays under the metal1 area rule.

## Fix

`via` in `layout/ring.tcl` paints both metals with their overhang, along the axis that the wire runs (along the stripe for source and drain contacts, across it for gate contacts). Gate contacts get a 0.4 by 0.26 µm metal1 pad, and each via stack that passes through metal3 a metal3 pad of at least 0.24 µm² (now 0.8 by 0.33 µm, flat so that it fits the 1.5 µm gap between the rows). The tail's enable contact moved from the gate strip, where its pad came within 0.28 µm of the tied guard ring (met1.3b), to the gate's join line beside the first stripe. Magic's full DRC then reported no error, and `signoff run signoff/ring.toml --only drc,lvs,pex` passed.
