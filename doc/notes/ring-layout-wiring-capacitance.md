# Ring layout: wiring capacitance on the stage nodes

## Seen

The first DRC- and LVS-clean layout (701fa56) extracted 18.3, 18.4 and 25.4 fF of wiring on n1, n2 and n3 and about 8.5 fF on each d node (`signoff extract signoff/ring.toml ring`). After the merge that brought the ring alone bench, `signoff sim signoff/ring.toml ring --corner ss` (extracted ring, band 0, vreg 1.531 V) stopped on the bench's own check that the level shifter and the ring run at the same frequency, and its message gave the ring at 792.6 MHz, under the 800 MHz of `ring_range_high`. At tt the same bench gave 1014.5 MHz.

## Cause

Stripping the wiring capacitors from the extracted netlist showed that the wiring on n alone cost about 20% of the frequency and the wiring on d and x about 12% (tt, vreg 1.4 V, a 10 fF load, run outside sign-off). Magic's sidewall model (value × length / (spacing + offset)) makes close parallel edges the largest terms:

- the source and drain stripes of each nf = 1 band switch, 0.21 µm apart on the NMOS, so an off switch hangs its floating switch node on n (about 5 fF per node);
- the local interconnect of each guard ring's side, 0.4 µm from the outer stripes (about 0.8 fF per node, to vss and vreg);
- the metal1 join of the two switch sources across the gap, beside the drain join;
- the resistor's n end, brought down 7 µm from the far end of the resistor;
- the n3 return, about 50 µm long on metal3.

## Fix

| Change | n1 (fF) | n3 (fF) |
|---|---|---|
| first clean layout | 18.3 | 25.4 |
| d to the resistor's far end, n from its near end; n3 return on metal4, 0.3 µm wide | 17.2 | 22.9 |
| switch node across the gap on metal3; n3 return leaves from the resistor; d join 0.26 µm wide | 16.5 | 22.0 |
| guard rings with contacts and local interconnect on top and bottom only; stage gate join outside the NMOS ring | 15.5 | 21.1 |
| gap between the rows from 2.0 to 1.5 µm | 15.3 | 20.8 |

These figures are for the series resistor at L = 2 µm. With the last of these layouts the ring alone bench gave 1045.0 MHz at tt and 1332.4 MHz at ff, and at ss it again stopped on the level shifter check with the ring at 815.7 MHz (`signoff sim signoff/ring.toml ring --corner CORNER`, extracted). That check compares the two frequencies over the same 12 ns read window to 0.1 %, and they differed by 0.12 %.

The series resistor was then shortened to L = 1.2 µm in the schematic and the layout. On that layout (n1 15.4, n3 20.9 and d1 7.7 fF of wiring) `signoff sim signoff/ring.toml ring --corner CORNER` gave 1214.7 MHz at tt, 944.6 MHz at ss and 1552.4 MHz at ff, each corner running to its end, and `signoff run signoff/ring.toml --only drc,lvs,pex,spec,faults,lock` passed `ring_range_high` with 944.6 MHz at ss as its lowest value.

The n3 return is set by the floorplan: three stages in a line need one wire across two of them. Covering only half of each switch stripe with metal1 would remove about 1 fF more from each node, but the uncovered half would then carry the switch current through local interconnect (about 50 Ω per side on the 8 µm switch), which the capacitance-only extraction would not show, so it was not done.
