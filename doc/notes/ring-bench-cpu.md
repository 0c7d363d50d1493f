# Ring bench: CPU over its 4-minute budget

After the re-plan the ring bench took 486 s of CPU at tt, 447 s at ss, 552 s at ff, 453 s at fs and 569 s at ff with 125 C and 1.71 V, against 240 s per corner.

The eight tuning runs hold about 150,000 time points. Each vctrl level now rises by 120 mV (vreg is 1.2 times vctrl) and vreg slews at about 4 mV/ns, so every level settles for 34 ns instead of 28 ns. The time step is 50 steps per cycle of the band before, and the first band's step was set for 2.5 GHz. Each point also costs more, because the ring and regulator now carry nine res_high_po subcircuits with their parasitic capacitors.

The first band's step is now set for 2.0 GHz, which still gives 50 steps per cycle at ff. Within budget the bench would need a step per band from its own top frequency, a shorter settle once the regulator slews faster, or fewer vctrl levels in the slow bands. None of these is done yet.
