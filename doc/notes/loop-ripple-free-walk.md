# Control run walks to the loop's standing phase

## Seen

The ripple run's control (the same restart, reference and arm with no ripple) must read `ripple_free_dj_ps` at 1 ps or less. It read more at every corner, in three designs of the restart (`signoff sim signoff/dorac.toml loop --corner X`, transistors with the extracted ring):

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1. start solved at the corner, rails not filtered | 2.9 | 7.0 | 1.9 |
| 2. with the pump and divider rail filters and the ring's gates on vreg | not run | 6.0 | 0.80 |
| 3. as 2, with divm's clock buffer and the reference placed by a balance run | 16.7 | 4.0 | 2.85 |
| 4. reference placed at the charge table's zero-charge offset (`loop-restart-offset.md`, aa9cdab) | 4.32 | 2.94 | 3.34 |
| 5. as 4, with the table taken on the PFD driven through the core's fb stage and rails (082e3f2 with the pump's operating-point seeds) | 1.18 | 1.70 | 0.41 |

With divm's clock buffer and the reference again placed for zero phase error, the same bench read 0.88, 1.69 and 2.44 ps (met at tt only), with `dj_pp_ps` at 5.1, 6.2 and 6.0 ps and `model_error_pct` at 12.0, 12.2 and 11.9 %.

In every case the phase error at the PFD's comparisons starts near zero (or where the restart placed it) and walks by a smaller step each reference period, towards about -30 ps at ss and +12 ps at ff, which is the loop's own lock phase. The walk is the figure.

## Cause

A short restart at ss with the filter's C1 node saved (the control's deck cut to 66 ns, 175 s of CPU) showed the PFD and pump delivering +2.4 fC net into the filter at each comparison with the phase error at -0.6 to -1.7 ps, where the pump bench gives -0.24 fC at zero offset at the same code (8) and vctrl (1.19 V). The UP pulse was 58 ps wider than DN. The loop therefore locks with fb some tens of picoseconds early, and a restart placed for zero phase error is not at lock.

Two parts of that skew were tried on the same restart:

- divm drove fb straight from a dfrtp_2, with a 264 ps 10 to 90 % edge against the reference's 105 ps. A kit clock buffer (clkbuf_4) on fb gave 153 ps, and the net charge for the same error fell from the equivalent of 56 ps of offset to 31 ps. The buffer is kept, because it also lowers the loop's standing phase at the pins.
- Matched kit buffers (clkbuf_2) at both PFD inputs, tried only in that scratch deck, left the skew as it was (28 ps measured between the UP and DN rising edges beyond the input offset), so the rest is not the input slew. It was not kept.

The rest of the standing phase follows the pump's own charge at zero offset, which is the pending row `static_offset` (-12 ps at ss, +26 ps at ff on the pump bench).

## Fix tried

Attempt 3 placed the reference where one comparison, run at 50 steps a grid cycle, delivered no net charge, with the charge over the pump's current as the shift. It moved the reference by +90, +54 and +2 ps at tt, ss and ff. It failed because the 50-step run's ring dispersion put its compared edge 45 ps away from where the 200-step ripple run puts it, and the charge against phase error is not the pump's current at the offsets involved, so at tt the control started 90 ps from lock. It was taken out.

## Attempt 5

With the charge table taken on the PFD driven as in the core, the restart lands at the loop's lock phase at tt and ff (`signoff sim signoff/dorac.toml loop --corner X --out build/runs/loop_X -j 1`, the three corners at once, transistors with the extracted ring): the judged window's mean period departs from N times the reference by 0.73, 29.2 and -21.1 ppm at tt, ss and ff, a walk of 0.07, 2.88 and -2.09 ps over the window (against -19.9, -24.1 and -15.0 ps in attempt 4). At ss the restart lies 6.4 ps from the loop's own lock phase (`loop-restart-offset.md`), which is the walk left. At tt the control does not walk and still reads 1.18 ps: that is the loop's own pattern in lock, the vctrl ripple of each comparison moving the ring's period within the reference cycle (the reference spur, -54.6 dBc on the pump bench at tt, stands for a phase modulation of about 1.5 ps peak to peak at 800 MHz if it were sinusoidal). Meeting 1 ps there needs less ripple at lock, which a pump balanced at zero offset (`static_offset`) gives with shorter, equal UP and DN pulses.

## Standing

`ripple_free_jitter` stays pending with these figures. The next step is a restart placed at a lock phase measured on the transistors at 200 steps a cycle, for example the settled mean phase error of a longer control taken once at each corner, or a pump whose zero-offset charge is balanced at every corner (the crossings' repair of the steering switches).
