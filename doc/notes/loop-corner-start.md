# Lock start left the pump's bias at 27 C

## Seen

The step run's comparison with the model missed its 20 % at the hot and cold corners while it met it at tt. The clean-clone sign-off run on eed4fbc read `model_error_pct` 8.4 % at tt, 38.2 % at ss and 29.6 % at ff (`signoff run signoff/dorac.toml`, transistors with the extracted ring). At ss the transistors settled about 100 ps late, which had been taken for a standing offset of the transistor loop (`loop-model-agreement.md`).

## Cause

The lock start solved the whole deck with `option temp=27` at every corner and the lead-in run then ran it at the corner's temperature for 60 ns. That does not settle the pump's bias loop. The bias nodes of the two solutions at ss and ff are these (`signoff sim signoff/dorac.toml loop --corner X`, the lines printed by the lock start):

| Node | ss at 27 C (V) | ss at 125 C (V) | ff at 27 C (V) | ff at -40 C (V) |
|---|---|---|---|---|
| `xcp.pbias` | 1.0997 | 1.2785 | 1.4175 | 1.2943 |
| `xcp.vbn` | 0.7332 | 0.6888 | 0.7315 | 0.7606 |
| `xcp.ncas` | 0.9315 | 0.9072 | 0.9431 | 0.9436 |

With its bias still on the way at the step, the pump's current in the step's first cycles was not the settled current that the pump bench measures and the model uses. At ss the transistors corrected faster than the model and overshot, which was the late settling, and at ff they corrected more slowly.

## Fix

The lock start is now solved at the corner's own temperature. The 27 C solution seeds it through `.nodeset`, and every kit cell output is seeded at its logic level. At ff and -40 C Newton iteration and both gmin methods still fail with those seeds, and source stepping then completes (35 s of CPU). The whole loop's release deck had failed there even with the 27 C seed (`loop-ff-operating-point.md`). A corner without a solution fails the run, with no fall-back to 27 C.

Before the step the pump's supply current now lies within 0.05 % of the pump bench's at the same code and vctrl at every corner, and `model_error_pct` reads 8.0 % at tt, 8.0 % at ss and 18.2 % at ff (`signoff sim signoff/dorac.toml loop --corner X`, transistors with the extracted ring against the model).
