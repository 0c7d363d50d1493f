# Wake deck over its CPU share

## Seen

The first wake deck held bias, regulator, ring, level shifter, the sector (sector buffer, grid, coils, local buffers and tap), div23, divm and a PFD as the fb load, and ran 320 ns with a 20 ps largest step. It had used 490 s of CPU at tt without finishing when it was stopped. A 40 ns cut of the same deck showed a second fault: vreg stayed at 0 V, because one kit buffer drove every enable, the two coil switch gates included, so its output crept up and overshot the rail while the bias cell never started.

## Cause

The kit flip-flops of the dividers and the PFD roughly double the device count of the deck, and they are evaluated at every time point of the run although they only matter for the few fb edges at the end. A short divider deck costs about 57 s at tt for 65 ns, so the dividers are expensive wherever they are run.

## Fix

Each enable now has a buffer of its own. The wake deck keeps the blocks from the bias to the fb tap (an inverter loads the tap) with a 40 ps largest step, and the divider delay comes from a separate 30 ns divider deck at N = 8 and 800 MHz, whose fb flip-flop and launching path are the same for every N. The wake deck and the divider deck together took 150 s of CPU at tt (`signoff sim signoff/dorac.toml model --corner tt`).
