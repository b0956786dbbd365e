# fb while VDDC is lost

The tap switches take their gates from the VDDC domain. When VDDC is lost every gate falls to 0 V, every PMOS of the tree turns on, and fb must stay tied to the string rather than float.

The power-up bench (`benches/powerup.sp`) loses VDDC at 250 us, in 1 us, while the circuit regulates at 1 mA with code 1000. A copy of the bench that also saves fb and t8 (the code 1000 tap) was run by hand with `signoff sim signoff/carrierrail.toml powerup --corner C --samples 0 --schematic` at commit 34f9be0, at tt and ss_cold, with every cell as its schematic, because the extracted divider does not name t8. The figures are fb minus t8.

| Span | tt | ss_cold |
|---|---|---|
| 10 us before VDDC is lost | -0.001 mV | -0.001 mV to 0 mV |
| VDDC lost, VOUT above 1.0 V (90 us) | -0.46 mV to 1.85 mV | -0.29 mV to 1.17 mV |
| VDDC lost, VOUT above 0.8 V (184 us) | -0.46 mV to 1.85 mV | -4.06 mV to 1.17 mV |
| VDDC lost, VOUT above 0.7 V (231 us) | -0.46 mV to 1.85 mV | -15.3 mV to 1.17 mV |

With every PMOS on, fb sits between the taps, within 2 mV of t8, which is about 4 mV of VOUT. Once VOUT has fallen below about 0.8 V the taps stand below a PMOS threshold at ss_cold and fb lags them, but by then the loop has long been disabled. ff_hot was not run, and neither was a mismatch sample.
