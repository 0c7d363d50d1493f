# Ripple run's figure held the loop's own motion

## Seen

In the ripple split at ss (`signoff sim signoff/sweeps/split.toml ripple_split --corner ss`, extracted ring, the other blocks schematic) the control run, with the same restart and the 80 MHz source but no supply connected to the rippled rail, read `dj_pp_ps` 22.48 ps. The run with every supply rippled read 20.84 ps, and the loop bench at ss read 20.44 ps on the same design. The control's grid edges, read at a fixed half of the supply, left 17.78 ps peak to peak about the least-squares line and 5.37 ps about a quadratic, with the residual falling from +11.8 ps to -5.5 ps and rising again to +3.6 ps over the 100 ns window.

## Cause

The loop still moves through the judged window after the restart, and a curved phase path is not removed by the line that `dj_pp_ps` takes out. The 20 ns ripple-free check before the window (1.07 ps) is too short to show it. The rest of the control's figure, about 4.7 ps, comes from the threshold: `dj_pp_ps` reads the grid at half the rippled rail, while the control's grid runs from a clean supply.

## Fix

The split reads every run against the control edge by edge, with the grid read at half of its own supply, so the loop's motion and the threshold cancel and each group's share is the ripple's own effect. The loop bench's `dj_pp_ps` is not changed here. It still counts the loop's motion, so the row `deterministic_jitter` reads high at ss until the restart settles before the window and the figure is read against a ripple-free control.

## The control read at the rippled source

The split's control run read 6.60 ps at ss while the loop bench's control read 1.69 ps (`make ripple-split` against the clean-clone run on bdd54d5). The split's runs keep the rippled source in the deck and connect only the chosen group's supplies to it, so in the control nothing ripples but the source node `rail`. Each run's `dj_pp_ps` was the loop bench's measure, which reads the grid at half of `rail`, so a clean grid was read against a rippling threshold. The shares were not affected, because they already read a clean sector at half the supply. Each run's own figure is now read at the same threshold as its shares, and the control's figure from the saved waves of that run is 1.72 ps.
