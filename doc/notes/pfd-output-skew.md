# PFD output skew between up and upb

## Seen

Each true output (`up`, `dn`) is driven through an always-on pass gate and an `inv_4`, and each complement through an `inv_1` and an `inv_4`. With a 0.42/0.42 um pass gate the falling edge of `up` came 33 ps after the rising edge of `upb` at tt, while the other edge pair was within 7 ps.

## Cause

The falling edge of `up` follows a rising edge at the pass gate input, which the small PMOS passes slowly into the `inv_4` gate.

## Fix

The pass gate PMOS was widened to 0.7 um. The largest skew is now 3 ps at tt and 13 ps at ss and ff.
