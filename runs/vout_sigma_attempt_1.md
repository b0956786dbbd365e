# VOUT sigma, attempt 1

Row `vout_sigma`: standard deviation of VOUT at 1 mA over 30 mismatch samples at tt, at most 6 mV. The device groups that set it, and the other attempts, are in runs/vout_sigma.md.

Change from the first cut: M3 to M6 at 40 um by 1.2 um in four fingers.

Run by hand outside CI at commit 4d45fc4 with the sizes named: the accuracy bench over 24 mismatch samples at tt on the schematic, and the loop bench at ff_hot on the schematic.

| Sigma of VOUT at 1 mA | Worst phase margin at ff_hot |
|---|---|
| 8.54 mV | 48.1 degrees |

This is the circuit that stands; the sigma is still above 6 mV.
