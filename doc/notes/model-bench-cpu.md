# Model bench over 8 CPU-minutes at tt

## Seen

With the wake deck, the regulator's AC run, the noise decks, the stale-code tuning and the pump bench's charge characteristic added, the model bench used 515 s of ngspice CPU at tt (`signoff sim signoff/dorac.toml model --corner tt`, printed as `cpu_s`), against its 480 s. The stages printed as `cpu_*_s` were: tuning table 174 s, pump charge characteristic 124 s, wake and divider decks 105 s, block decks 58 s, stale-code tuning 29 s, noise decks 24 s and regulator 2 s.

## Cause

The tuning staircase ran 8 bands at 6 vctrl levels with a 20 ps largest step, the PFD deck waited 60 ns for its arm before 4 reference cycles, and the stale-code staircase had 4 levels. The pump's seven lock runs belong to the pump bench and are taken as they are.

## Fix

The tuning staircase reads 5 levels (0.80 to 1.30 V in 0.125 V steps) with a 25 ps largest step, which is 50 steps a cycle at 800 MHz. The PFD deck is armed at 5 ns and runs 3 reference cycles, reading the third, and its stop time is kept off the 20 ps step grid because a stop on it ended in a timestep too small at ff. The stale-code staircase reads 3 levels. The regulator's 10 mV step deck was already replaced by the AC run.

## Still over

After the trims the bench took 529 s and then 617 s of CPU at tt in two runs of the same stages, while other benches shared the 8 cores, so the stage figures moved by up to 80 % between runs (wake and divider decks 136 and 190 s, the pump's charge runs 134 and 151 s, tuning 159 and 165 s). On the re-planned band bank the tt run took 509 s (tuning 138 s, pump charge runs 134 s, wake and divider decks 143 s, block decks 44 s, stale-code tuning 24 s, noise decks 23 s). The ss run took 483 s and the ff run 739 s (pump charge runs 214 s and wake decks 218 s at -40 C). The bench stays over its 480 s and is listed as pending with its figures. The wake deck and the pump's lock runs are the two stages that a further cut would have to reach.

## With settled tuning reads

The settled staircase of `model-tuning-settled-reads.md` reads all bands in one run, the pairs in a second and the stale-code tables in two more. In `make logic-params` on that change the bench took 313, 344 and 435 s at tt, ss and ff, and those four runs took 0.90, 1.09 and 0.90 times the CPU of the former tuning and stale-code runs.
