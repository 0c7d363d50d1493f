# Ring bench: follower gain read before vreg had settled

The first ss run of the ring bench gave a follower gain of 0.77, while the tuning staircase at the same corner moved vreg by 0.473 V for 0.5 V of vctrl (0.95).

The operating point is solved with the ring stopped, where only the 100 uA bleed loads the regulator and vreg sits 60 mV above vctrl at ss. Once the ring starts, the pass device cannot pull vreg down, so vreg falls at the pace of the ring load and took about 50 ns to settle. The reading before the 20 mV step was taken 30 to 60 ns after start, while vreg was still falling.

The step is now applied 100 ns after the ring starts, and the first staircase level is held for 40 ns before its settling time.
