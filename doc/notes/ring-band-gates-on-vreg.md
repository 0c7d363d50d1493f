# Ring: band transmission gates stalled with their NMOS gates on vreg

## Seen

The band switches were first kept as transmission gates between the load node and the capacitor's upper plate, with the NMOS gate moved from the band bit at 1.8 V to a second inverter on vreg. In scratch decks of the ring alone with vreg held by an ideal source, on the schematic at tt, band 7 with vreg held at 0.97 V stopped after two cycles and every node settled at 0.595 V. On the extracted ring at tt, band 7 at 1.30 V ran at 1062 MHz instead of 357.5 MHz with n1 swinging only between 0.42 and 0.88 V, which is a third-harmonic mode, and band 1 at 1.32 V ran at 929 MHz instead of 811 MHz. With the switch NMOS made lvt, band 7 at 0.97 V still stopped.

## Cause

With its gate at vreg the NMOS half conducts only while the node is below vreg minus its threshold, and the PMOS half only while the node is above its own threshold, both raised by body effect. Near mid-rail at the bottom of the vreg window neither conducts well, so the bank hangs on the load node through a large resistance. That resistance loads the node like a resistor to ground and takes away the stage gain that a three-stage ring needs to start. With the NMOS gated at 1.8 V the dead band did not exist.

## Fix

Each capacitor now sits between the load node (lower plate) and a plate node (upper plate), and an NMOS from the plate node to vss is the switch. Its source is on vss, so with its gate at vreg it is fully on over the whole swing. With the bit low a minimum-size pfet_01v8_lvt keeper from the load node to the plate node holds the plate at the node's DC level, so in steady state the plate follows the node inside 0 to vreg and the switch drain does not go below ground (the failure recorded in "Ring: band capacitors loaded the ring with their switches off"). Keeper and switch share the gate line. In band 0 at the top of vreg (1.542 V, tt, extracted ring alone, the band 0 deck of `signoff sim signoff/ring.toml ring --corner tt` probed at the plates) n1 swings from 0.10 to 1.49 V and its three plates stay between 0.20 and 1.47 V.

With the old 3 um square units the bands came out compressed, because the old switches' own channel capacitance had added to every unit. On the schematic at tt band 7 ran at 298.7 MHz at 0.97 V against 230.4 MHz before. Units of 3 by 4.32 um (MF 1, 2 and 4 as before) gave 231.4 MHz, and every band at 0.97 and 1.30 V came within 3 % of the old schematic.

The extracted ring is slower in band 0 than before (1097 against 1203 MHz alone at the top of vreg at tt, 864 against 942 MHz at ss) because the lower plates, now on the load node, add about 7 fF of metal3 to each node.

The ring bench at ss_cold (`signoff sim signoff/sweeps/crossings.toml ring --corner ss_cold`) now reads a normalised gain of 1.38 per volt (band 0 at vctrl 1.110 V) where the former bank read 1.575, so that crossing no longer misses the 1.5 per volt row.
