# Locked ripple search did not converge

The `pump` bench finds the fb offset that leaves no net pump charge per reference cycle, and reads the vctrl ripple there. With a 100 ps maximum step and the default truncation tolerance, the search at vctrl 0.80 V ran out of its five runs. The charge per cycle read -1.48, -0.53, -0.14, +0.19 and +0.25 fC at offsets of 12.2, 19.4, 24.5, 26.4 and 28.8 ps, which is not monotonic.

## Cause

The up and down pulses are set by the delay cells in the PFD reset path, and their slow internal edges were taken with steps of up to 100 ps. The pulse widths then moved by up to 17 ps from run to run as the step grid shifted with the fb offset. The ripple at the balanced offset is the difference of two nearly equal pulses, so it is as sensitive to this error as the charge.

## Fix

The runs use `.option trtol=1`. The pulse widths, the charge and the ripple amplitude then agree to 0.1 % between 100, 200 and 400 ps maximum steps, and the bench uses 400 ps (a fiftieth of the reference period). The ripple is interpolated between the runs that bracket the balanced offset, so the search needs no more than two or three runs per vctrl point (see cp-locked-search-dead-zone.md).

| maximum step, trtol | ripple at 1.05 V (uV) | CPU per run (s) |
|---|---|---|
| 20 ps, default | 43.0 | 99 |
| 100 ps, default | 55.3 | 25 |
| 200 ps, default | 67.2 | 21 |
| 100 ps, 1 | 44.0 | 23 |
| 400 ps, 1 | 44.0 | 14 |
