# VOUT sigma, attempt 2

Row `vout_sigma`: standard deviation of VOUT at 1 mA over 30 mismatch samples at tt, at most 6 mV. The device groups that set it, and the other attempts, are in runs/vout_sigma.md.

Change from the first cut: as attempt 1, with the input pair at 32 um by 2 um and M7 and M8 at 16 um by 4 um.

Run by hand outside CI at commit 4d45fc4 with the sizes named: the accuracy bench over 24 mismatch samples at tt on the schematic, and the loop bench at ff_hot on the schematic.

| Sigma of VOUT at 1 mA | Worst phase margin at ff_hot |
|---|---|
| 6.84 mV | 37.7 degrees |

The sigma fell but stayed above 6 mV, and the phase margin fell below the specification's 45 degrees, so the change was not kept.
