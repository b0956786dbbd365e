# Loop phase margin over mismatch

The weak-load loop bench (`benches/loop_weak.sp`) measures the loop gain at 100 uA and 300 uA by double injection on one copy of the loop, the voltage and current injections in two AC runs in turn, so both see one draw of mismatch. Each run below is `signoff sim signoff/carrierrail.toml loop_weak --corner CORNER` with its 30 fixed-seed samples, erramp and sdbuf_fb extracted (capacitance only), the other cells from their schematics. The row `phase_margin_mismatch` runs the ff_hot samples in CI; tt and ss_cold were run by hand.

## Final circuit, commit 747ee79

| Corner | Loop gain negative at DC | Least margin, 100 uA | Least margin, 300 uA | Mean and sigma, 100 uA | Mean and sigma, 300 uA |
|---|---|---|---|---|---|
| tt | 0 of 30 | 48.1 degrees | 47.2 degrees | 64.4, 10.2 degrees | 67.0, 10.3 degrees |
| ss_cold | 0 of 30 | 47.6 degrees | 53.0 degrees | 72.5, 11.7 degrees | 75.0, 9.7 degrees |
| ff_hot | 0 of 30 | 52.6 degrees | 48.9 degrees | 63.5, 7.2 degrees | 63.5, 8.8 degrees |

Sample 13 has the least margin at every corner. A sample number names a draw only within this bench and this circuit.

On the nominal devices the least margin over the five loads is 62.3 degrees at ff_hot (100 uA), 63.3 degrees at tt and 72.4 degrees at ss_cold (`signoff sim signoff/carrierrail.toml loop` at the same commit).
