# Phase margin over mismatch, attempt 3

Row `phase_margin_mismatch`, as in attempt 1 (runs/phase_margin_mismatch_attempt_1.md).

Change from attempt 1: MPT four units on a 127 nA base bias (MN0 5.4 um), M10 two units, in the schematic and the layout script.

Run: `signoff sim signoff/carrierrail.toml loop_weak --corner ff_hot` and `loop` on the extracted core, by hand on the circuit of commit 3fb5fd6 with the change built.

| Negative at DC | Least margin of the rest | Under 45 degrees | Nominal least margin |
|---|---|---|---|
| 0 of 30 | 38.1 degrees | 2 of 60 | 56.1 degrees (ff_hot) |

The row is missed. This is the best figure of the three attempts. The change was not kept, since it does not meet the row either.
