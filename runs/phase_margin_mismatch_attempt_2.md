# Phase margin over mismatch, attempt 2

Row `phase_margin_mismatch`, as in attempt 1 (runs/phase_margin_mismatch_attempt_1.md).

Change from attempt 1: MB 3.6 um long in place of 1.8 um, which lowers MB's current and so the boost's share of erramp's tail, in the schematic and the layout script.

Run: `signoff sim signoff/carrierrail.toml loop_weak --corner ff_hot` and `loop` on the extracted core, by hand on the circuit of commit 3fb5fd6 with the change built.

| Negative at DC | Least margin of the rest | Under 45 degrees | Nominal least margin |
|---|---|---|---|
| 0 of 30 | 37.0 degrees | 3 of 60 | 54.9 degrees (tt, 1 mA) |

The row is missed, and the nominal margin falls under the 55 degrees of `phase_margin_nominal`. The change was not kept.
