# Transistor runs started in lock

## Seen

The first lock start solved the whole deck at 27 C with the filter preset by the DAC and the ring stopped, then started the transient at the corner with `uic`, the preset released and vctrl, the C1 node and vreg set to their locked levels from the ring fit. At tt vctrl rose by 11 mV within the first 20 ns and the grid frequency crept from 782 MHz to 819 MHz over 200 ns, so the loop was not in lock when the reference arrived.

A second start from the lead-in run's last point (every node voltage and the coil currents) moved vreg by 3 mV in the first 10 ns with vctrl unchanged. The step run that followed it lost 17 ps in its first cycle before the correction set in.

At ff the lead-in run started from that solution ended at 939 MHz with vreg 77 mV above vctrl (sign-off run of the merged sector at ff, before the ring re-plan).

## Cause

Releasing the preset switches at t = 0 injects charge into the filter. The ring chain of the ring bench shows a constant frequency 40 ns after its start, while the whole deck creeps for more than 100 ns. With `uic`, ngspice starts the devices' internal body nodes at 0 V because `.ic` cannot name them. The PMOS junctions are forward biased for a few picoseconds, and the regulator's internal nodes recover over some 20 ns. With the ring stopped in the 27 C solution, vreg idles high, and the regulator does not pull it down, so the ring's own load has to. At -40 C that took longer than the lead-in run.

## Fix

The 27 C solution is now found with the preset already released and vctrl held at the locked level by a source that exists only in that solution, and vreg is then set to the ring fit's locked level. A lead-in run (largest step 50 ps, the PFD held clear) runs the ring for 150 ns and saves its last reference period. The step run and the ripple run both restart from its point 3 ns before an fb edge, with the coil currents set by `alter`. The PFD stays clear until the next fb edge, and the reference arrives one fb period later (about 23 ns into the run), after the restart disturbance has decayed. The lead-in run still ended 794 ppm below 800 MHz at tt and 3455 ppm below at ss, so vctrl, the C1 node and vreg are moved by that error over the fitted gain before the restart.
