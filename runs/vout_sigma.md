# VOUT sigma over mismatch

Row `vout_sigma`: standard deviation of VOUT at 1 mA over 30 mismatch samples at tt, at most 6 mV. It is met since erramp's NMOS mirrors M3 to M6 grew to twelve 10 um fingers, 144 um2 each, together with the shunt MS on ea_out that gives the loop the margin to carry them (doc/design_notes.md). `signoff sim signoff/carrierrail.toml accuracy --corner tt` on the circuit of commit 7c16497, with the light-load reading settled at 880 us to 900 us, gave 4.61 mV at 1 mA over 30 samples, with VOUT from 1.1836 V to 1.2081 V over both loads (erramp and sdbuf_fb extracted, capacitance only). The clean-clone CI figure is in the README.

The record below is of the circuit before, on which the row was not met. Each attempt was run by hand outside CI.

## Device groups

One group's mismatch at a time, all other devices with `mm_ok=0`, 24 samples at tt and 3.3 V, accuracy bench on the schematic, at commit 3307dea with the first cut's sizes. Figures are the sigma of VOUT at 1 uA and at 1 mA.

| Group | 1 uA | 1 mA |
|---|---|---|
| all devices | 8.69 mV | 10.68 mV |
| erramp M3, M4 (NMOS diodes) | 4.71 mV | 6.09 mV |
| erramp M5, M6 (NMOS copies) | 4.74 mV | 6.14 mV |
| erramp M7, M8 (PMOS mirror) | 2.55 mV | 2.07 mV |
| erramp M1, M2 (input pair) | 1.77 mV | 1.79 mV |
| divider | 0.89 mV | 0.89 mV |
| erramp cascodes M5C, M7C, M8C | 0.03 mV | 0.05 mV |
| erramp bias devices | 0.04 mV | 0.08 mV |

## Attempts

Sigma at 1 mA over 24 samples at tt on the schematic, and the worst phase margin of the loop bench at ff_hot on the schematic, both at commit 4d45fc4 with the sizes named.

| Attempt | Change from the first cut | Sigma at 1 mA | Phase margin at ff_hot |
|---|---|---|---|
| 1 | M3 to M6 at 40 um by 1.2 um in four fingers | 8.54 mV | 48.1 degrees |
| 2 | as 1, input pair 32 um by 2 um, M7 and M8 16 um by 4 um | 6.84 mV | 37.7 degrees |
| 3 | as 1, M3 to M6 at 2.4 um long | not run | 22.6 degrees |

Attempt 1 is the circuit that stands. Longer NMOS mirrors raise erramp's gain and lower its output pole together, and wider ones load d1, d2 and ea_out, so every step that cuts their offset costs phase margin that the extracted core does not have to spare.

## Best figure

With attempt 1 drawn and extracted, and erramp's base bias at 200 nA, `signoff sim signoff/carrierrail.toml accuracy --corner tt` at commit 5a5df40 with pgcomp's M5 at 0.5 um by 7.5 um (the change committed next) gave 8.36 mV at 1 mA and 6.61 mV at 1 uA over 30 samples, with VOUT from 1.1771 V to 1.2162 V, inside the locked window.
