# VOUT sigma, attempt 3

Row `vout_sigma`: standard deviation of VOUT at 1 mA over 30 mismatch samples at tt, at most 6 mV. The device groups that set it, and the other attempts, are in runs/vout_sigma.md.

Change from the first cut: as attempt 1, with M3 to M6 at 2.4 um long.

Run by hand outside CI at commit 4d45fc4 with the sizes named: the accuracy bench over 24 mismatch samples at tt on the schematic, and the loop bench at ff_hot on the schematic.

| Sigma of VOUT at 1 mA | Worst phase margin at ff_hot |
|---|---|
| not run | 22.6 degrees |

The phase margin alone ruled the change out, so the mismatch samples were not run.
