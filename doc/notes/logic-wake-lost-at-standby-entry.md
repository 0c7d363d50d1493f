# Wake lost at the standby entry, and stale requests

## Seen

The logic cases for the standby entry, run on the previous logic (`tests/logic/run.py`, scratch run, tt parameters, N = 16), failed in every case that touched a request.

| case | previous logic |
|---|---|
| wake pin 1, 2 or 3 cycles after the standby write | wake lost, the PLL stayed in STANDBY with the ring off |
| wake written while locked, then standby | STANDBY left for WAKE at once, the ring restarted unasked |
| standby written in FAIL | ignored, every block stayed on |
| retry written during the search | the next FAIL retried by itself, a new search started |
| `near` never high | five CLOSE attempts within 720 us, each back to BAND, and no FAIL |

## Cause

The wake flip-flop was held clear by a register that read "not in STANDBY", which stayed high for the cycle after STANDBY was entered, so a wake edge up to two cycles after the standby write was cleared. A pin held high gave no second edge. The request bits were kept until some state took them, so a request written in the wrong state fired much later. FAIL had no exit but the retry, and CLOSE had no limit on its returns to BAND.

## Fix

The wake flip-flop is cleared only by reset and by a register set in the cycle that STANDBY takes the wake. Each request is cleared at the next edge when the present state cannot take it, and a request written on that edge is kept. FAIL takes a standby request through the stop sequence and clears the codes-valid flag, so a later wake searches again. The third time-out in CLOSE raises FAIL. Every case above passes on the new logic (`signoff sim signoff/dorac.toml logic --corner tt`).
