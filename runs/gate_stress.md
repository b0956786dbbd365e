# Gate stress of the HV devices

Rows `gate_stress_wake` and `gate_stress_shutdown`: the largest |V(gate) - V(channel terminal)| over every HV device during the wake and shutdown runs, either channel terminal taken as the source, at most 3.3 V at every corner. They are not met at tt and ff_hot. Each step below was run by hand with `signoff sim signoff/carrierrail.toml wake shutdown bias_startup --corner C` on the schematic (erramp and sdbuf_fb not yet drawn), from the commit after cde87c8 that added the measurement, and every other row stayed met at the three corners after each step. Figures are wake and shutdown in V, with the worst device.

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| measurement alone | 15.44 / 15.43, ibias M16 | 28.21 / 28.21, ibias M16 | 14.20 / 14.17, ibias M16 |
| 1: ibias pull-up M15 to M17 as a diode chain, kick capacitor as a MIM | 3.76, lshv M5 | 2.07 | 5.29, lshv M12 |
| 2: lshv hold pull-up as a diode chain, hold capacitor as a MIM | 3.76, lshv M5 | 2.07 | 4.07, lshv M5 |
| 3: a clamped PMOS-side enable for ibias and passdev, VDDC-level enables for ibias M14 and sdbuf_fb MEN | 3.75, lshv M5 | 2.07 | 4.07, lshv M5 |
| 4: lshv's full-swing output from the clamped latch through a cascoded stage | 3.39, erramp MEP | 1.86 | 3.70, erramp MEP |
| 5: lshv's vlo sink as one 300 um device | 3.39 / 3.39, erramp MEP | 1.86 / 1.86 | 3.70 / 3.69, erramp MEP |

The first figure came from nodes between series devices with no capacitance of their own, which the model's charge partition drove far past the rails. After step 5 only erramp's enable devices (MEP, MPE, MEN, MNE) exceed 3.3 V to their physical source, because they still take the full-swing en_loop_h. Moving MEP and MPE to en_loop_p and driving MNE from a VDDC-level disable would clear them, after which lshv's full-swing output can go. Off devices with VIN between gate and drain (bias mirrors, MP before VOUT rises, MD and MB in current limit) still count under the row's definition, so the figure cannot fall below about 3.6 V at ff_hot until every such branch is cascoded.
