# Pump lock runs started on a false operating point

## Seen

In the clean-clone run of `.ci/run` on f4a3523 the pump bench's `spur` row gave no value: four of ten mismatch samples at tt stopped with "no ref or fb edge to compare", because the bounded search for the balanced fb offset ran away to -3.5 us. In the same run the model bench printed `relock` 8 us (never relocked) at N = 8, 9, 10, 11, 13 and 15 at tt, the N that choose pump code 3: that code's charge table read +131.6 fC at zero offset and a static offset of -3903 ps.

## Cause

The lock decks solve their first point from `.ic` on vctrl and the filter node alone. In those runs Newton iteration ended on a false solution: the pump's bias ladder of four res_xhigh_po (vd3, vd2, vq) at +-1.2e9 V, where the resistors' voltage coefficients make them negative, and vdd_cp held at 1.914 V, above its 1.8 V rail, with 1.7 mA flowing back through the rail filter for the whole run (read from `wrdata ... all` of sample 2's deck, and steady over 850 ns). The pump then gave no DN current. The same deck without the `.ic`, or run without `ngbehavior=hsa`, started on the physical solution (146 uA from the pump's rail). The pump bench drives the pump through its rail filter since the core's drivers went in, which moved the Newton path.

## Fix

Every lock deck of the pump bench (and the model bench's charge tables, which use the same deck) now seeds every node but vctrl, the filter node and the dac ladder with `.nodeset` from the deck's own operating point with vctrl free, solved once a run folder and pump code at the corner's temperature; that point is refused if a node sits more than 0.2 V outside the rails. Each lock run and each charge-table run is refused if vdd_cp rises more than 50 mV above its rail. With the seeds, `signoff sim signoff/dorac.toml pump --corner tt` gave all ten samples (spur -55.08 to -53.98 dBc) and an unchanged static offset (-16.6 ps), and `signoff sim signoff/dorac.toml model --corner tt` read code 3's table at +0.55 fC and -11.5 ps and relock 1.06 to 1.50 us at every N.
