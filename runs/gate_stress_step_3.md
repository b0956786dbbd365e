# Gate stress, step 3

Rows `gate_stress_wake` and `gate_stress_shutdown`: the largest |V(gate) - V(channel terminal)| over every HV device during the wake and shutdown runs, either channel terminal taken as the source, at most 3.3 V at every corner. Every step, and the measurement before them, is in runs/gate_stress.md.

Change, on top of the steps before it: a clamped PMOS-side enable for ibias and passdev, and VDDC-level enables for ibias M14 and sdbuf_fb MEN.

Run by hand outside CI with `signoff sim signoff/carrierrail.toml wake shutdown bias_startup --corner C` at tt, ss_cold and ff_hot, on the schematic (erramp and sdbuf_fb not yet drawn), from the commit after cde87c8 that added the measurement. Every other row stayed met at the three corners. Figures are the wake run, or wake and shutdown, in V, with the worst device.

| tt | ss_cold | ff_hot |
|---|---|---|
| 3.75, lshv M5 | 2.07 | 4.07, lshv M5 |

lshv's own devices still held the most, so the next step went to lshv's output.
