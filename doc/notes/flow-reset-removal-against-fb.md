# Delay cells on rst_n for a removal check against fb

## Seen

The first flow run with the reset synchroniser (`signoff sim signoff/dorac.toml flow --corner tt`, stopped after global routing) kept the constraint that timed `rst_n` with a 0 ns input delay against fb, for the fb counter's registers. The hold repair met the removal check at `ff_n40C_1v95` by putting six dlygate4sd3 cells and a buf_8 on `rst_n`, 5.6 ns at `ss_100C_1v60`, and the recovery check of the same path against the falling edge of fb_half (5.2 ns later) was left with 0.20 ns of setup slack after global routing.

## Cause

An input delay against fb makes the release of `rst_n` look synchronous to fb, so removal and recovery both had to fit in one fb period. The fb registers leave reset only while fb is stopped, which the reset's specified use guarantees, so neither check describes a real event.

## Fix

`rst_n` is cut as an asynchronous input in the flow's constraints and in the quick timing script. The reset synchroniser's output carries the recovery and removal checks at every ref register.
