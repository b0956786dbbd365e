# Gate stress, step 5

Rows `gate_stress_wake` and `gate_stress_shutdown`: the largest |V(gate) - V(channel terminal)| over every HV device during the wake and shutdown runs, either channel terminal taken as the source, at most 3.3 V at every corner. Every step, and the measurement before them, is in runs/gate_stress.md.

Change, on top of the steps before it: lshv's vlo sink as one 300 um device.

Run by hand outside CI with `signoff sim signoff/carrierrail.toml wake shutdown bias_startup --corner C` at tt, ss_cold and ff_hot, on the schematic (erramp and sdbuf_fb not yet drawn), from the commit after cde87c8 that added the measurement. Every other row stayed met at the three corners. Figures are the wake run, or wake and shutdown, in V, with the worst device.

| tt | ss_cold | ff_hot |
|---|---|---|
| 3.39 / 3.39, erramp MEP | 1.86 / 1.86 | 3.70 / 3.69, erramp MEP |

Only erramp's enable devices (MEP, MPE, MEN, MNE) still exceed 3.3 V to their physical source. Off devices with VIN between gate and drain (bias mirrors, MP before VOUT rises, MD and MB in current limit) also count under the rows' definition, so the figure cannot fall below about 3.6 V at ff_hot until every such branch is cascoded.
