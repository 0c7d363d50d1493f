# Pump sources left saturation at the top of the window

The first pump sources were single pfet_01v8 units (W=16, L=2) mirrored from the V/R master. At code 4 and a 1.71 V supply the up current fell from 41.2 uA at vctrl 0.80 V to 40.8 uA at 1.30 V while the down current rose from 41.3 uA to 41.7 uA, so the mismatch reached 2.0 % at 1.30 V.

A change to pfet_01v8_lvt units (W=32, L=4) with the sink master re-centred still gave the following mismatch across the window.

| corner (1.71 V) | up current 0.80 to 1.30 V (uA) | worst mismatch |
|---|---|---|
| tt, 27 C | 41.9 to 41.0 | 1.8 % |
| ss, 125 C | 40.6 to 39.5 | 1.8 % |
| ff, -40 C | 42.5 to 41.6 | 1.9 % |

## Cause

The regular PMOS needs about 1.18 V of gate drive for 7.5 uA at L=2, which leaves it in triode when only 0.38 V remains between the rail and vctrl at 1.30 V. The low-threshold unit stays in saturation, but its drain conductance is still large at 0.4 V, and it sets a slope of about 2 % over the 0.5 V window. A cascode added to the first low-threshold layout (W=32, L=2 with 0.18 V across the source) did not help, because the source then sat at the edge of saturation.

## Fix

Every source unit is now a pfet_01v8_lvt of W=64, L=2 under a W=32, L=0.5 cascode. The cascode gate `pcas` comes from a W=8, L=2 low-threshold diode fed with 10 uA from `ibias`, which leaves about 0.25 V across the source. The sinks are nfet_01v8 units of W=4, L=2 under W=8, L=0.5 nfet_01v8_lvt cascodes on `ncas`, and the sink master is fed by a cascoded source unit, so that both sides copy the same current.

| corner (1.71 V) | worst mismatch over 0.80 to 1.30 V |
|---|---|
| tt, 27 C | 0.7 % |
| ss, 125 C | 0.8 % |
| ff, -40 C | 0.7 % |
