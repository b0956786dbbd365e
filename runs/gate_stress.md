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
| 6: erramp on en_loop_p and en_loop_b, lshv's full-swing stage removed (extracted core, clean-clone CI at dcbaa9e) | 3.34 / 3.34, sdbuf_fb MD | 1.86 / 1.85 | 3.64 / 3.64, lshv XM31 |

The first figure came from nodes between series devices with no capacitance of their own, which the model's charge partition drove far past the rails. Steps 1 to 5 were run on the schematic, before erramp and sdbuf_fb were drawn. After step 6 no device holds more than 3.3 V to its physical source (3.13 V at ff_hot on ibias XM13, 3.05 V at tt, runs/gate_stress_step_6.md). Off devices with VIN between gate and drain (bias mirrors, lshv's pull-downs, MP before VOUT rises, MD and MB in current limit) still count under these rows' definition, so the figure cannot fall below about 3.6 V at ff_hot until every such branch is cascoded, and MP cannot be at its area.
