# Wake deck too short at ss

## Seen

After the regulator's feedback divider and the bias start-up change, the model bench at ss stopped with "the ring never settled after the wake" (`signoff sim signoff/dorac.toml model --corner ss`). vreg stayed near ground until about 140 ns after the wake, because the bias came up late, and reached its level only at 225 ns, while the deck turned the strong leg off at 230 ns and read the ring's settled frequency over the 30 ns before that.

## Fix

The bias start-up is stronger (`bias-startup-bin.md`), and the strong leg now turns off at 330 ns with the deck running to 390 ns, so the start delay is read with about 100 ns of margin at ss. The deck costs about a third more CPU.
