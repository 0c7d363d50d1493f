# Balanced offset search stalled at ff

At ff (1.89 V, -40 C) the `pump` bench stopped at vctrl 0.80 V with no balanced fb offset after five runs. The net pump charge read -0.12 fC per cycle at both 24.2 and 25.3 ps, so the secant through these two runs jumped to 106 ps (+4.36 fC), and the next runs kept landing on that offset.

## Cause

Near 25 ps the charge hardly moves with the offset, which points to a narrow dead zone of the PFD and pump at this corner. The secant of the two runs nearest zero was then almost flat, and the search never used the run on the other side.

## Fix

The search keeps the best run on each side of zero and moves by false position between them, with the Illinois rule that halves the weight of an end kept twice in a row. Until both sides are found it follows the secant of the last two runs and oversteps by 20 %, because at vctrl 1.30 V the charge moves with only about half of twice the pump current and a plain step approached zero from one side in seven runs. It stops when a run leaves less charge than 1 ps of twice the pump current, which is above the run-to-run scatter of about 0.05 fC, or when the two sides lie within 5 ps. The ripple is then interpolated between the two sides. The loop in lock sits at the edge of such a dead zone, which the interpolated ripple represents.
