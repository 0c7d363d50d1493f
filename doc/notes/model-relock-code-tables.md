# Relock on the N = 16 pump table

## Seen

The model bench relocked every N on the pump charge table measured at the N = 16 pump code and vctrl. At ss the worst relock was 1.64 us (N = 8, pump code 3, on the table of code 8), above the 1.6 us that the relock budget holds there, and at the crossing of ss and -40 C N = 10 took 2.13 us at code 2 on the table of code 3 (`signoff sim signoff/dorac.toml model --corner ss` and `signoff sim signoff/sweeps/crossings.toml model --corner ss_cold`, model with parameters from the block decks and the extracted ring).

## Cause

The steering switches put a charge into vctrl at zero offset that hardly follows the pump current, so the static offset that it gives grows as the code falls. The tables that the fix below measures show it. At ss the charge at zero offset is -0.17 fC at code 3, -0.02 fC at code 4, +0.32 fC at code 5, +0.28 fC at code 6 and -0.28 fC at code 8, and at ss and -40 C the static offset runs from 38 ps at code 2 to 64 ps at code 4. One table cannot stand for every code.

## Fix

The model bench measures a charge table for every pump code that calibration picks over N, at the mean locking vctrl of the N that pick it, and each N relocks on its own code's table. The table of the N = 16 code is the one already measured. The bench prints each table's charge at zero offset, slope and static offset (`pump_codeC_charge_at_zero_fc`, `pump_codeC_charge_slope_ua`, `pump_codeC_static_offset_ps`) and their CPU (`cpu_code_tables_s`).

| Corner | codes measured | worst relock before (us) | worst relock with own tables (us) | CPU of the tables (s) |
|---|---|---|---|---|
| tt | 3, 4 | 1.18 (N = 15) | 1.20 (N = 8 and 15) | 29 |
| ss | 3, 4, 5, 6, 8 | 1.64 (N = 8) | 1.50 (N = 8) | 114 |
| ff | 2, 3, 4 | 0.98 | 0.98 (N = 9, 10 and 13) | 60 |

These come from `signoff sim signoff/dorac.toml model --corner X` with the release 260 ns (bypass mode) or 280 ns (resonant mode) after the wake pin, on one machine, where the bench took 423, 511 and 526 s of CPU against 369 and 370 s at tt and ss without the extra tables. At ss and -40 C, with the start count of 11 cycles that the note "Sector buffer driven through the ring's start, and a late divider release" gives, relock is 1.00 to 1.89 us over N, the worst at N = 16 (`signoff sim signoff/sweeps/crossings.toml model --corner ss_cold`).
