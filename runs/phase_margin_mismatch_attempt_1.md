# Phase margin over mismatch, attempt 1

Row `phase_margin_mismatch`: loop phase margin at 100 uA and 300 uA over 30 mismatch samples at ff_hot, at least 45 degrees, with every loop gain positive at DC. The cause of the misses (the boost's inner loop through erramp's tail) is in doc/design_notes.md, and the three corners' samples are in runs/loop_mismatch.md.

Change: the boost cut to one 0.3 um by 1.8 um device MB, MPT six units on an 85 nA base bias (MN0 2 um by 8 um), M10 three units and MTB eleven. This is the circuit that stands.

Run: the clean-clone CI at commit 2fc36a5 (`loop_weak` at ff_hot, 30 samples, erramp and sdbuf_fb extracted), and `signoff sim signoff/carrierrail.toml loop` for the nominal figure.

| Negative at DC | Least margin of the rest | Under 45 degrees | Nominal least margin |
|---|---|---|---|
| 1 of 30 (sample 8, 300 uA) | 36.2 degrees | 3 of 58 | 61.3 degrees (ff_hot) |

The row is missed.
