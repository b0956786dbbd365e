# Gate stress, step 6

Rows `gate_stress_wake` and `gate_stress_shutdown`: the largest |V(gate) - V(channel terminal)| over every HV device during the wake and shutdown runs, either channel terminal taken as the source, at most 3.3 V at every corner. Every step, and the measurement before them, is in runs/gate_stress.md.

Change, on top of the steps before it: erramp's bias switch XMPE on en_loop_p (2 um wide) and its output pull-down XMNE on the VDDC-level en_loop_b (1 um wide), the inverter XMEP and XMEN removed, and lshv's full-swing output stage removed.

Run in the clean-clone CI at commit dcbaa9e (`signoff run signoff/carrierrail.toml`), with erramp and sdbuf_fb extracted and the other cells as schematics. Figures are wake and shutdown in V, either terminal taken as the source, then to the physical source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| either terminal | 3.34 / 3.34, sdbuf_fb MD, gate to drain | 1.86 / 1.85 | 3.64 / 3.64, lshv XM31, gate to drain |
| physical source | 3.05 / 3.05, sdbuf_fb MD | 1.86 / 1.85 | 3.13 / 3.13, ibias XM13 |

No device now holds more than 3.3 V to its physical source, and the rows `gate_source_wake` and `gate_source_shutdown` are met. The devices over 3.3 V all hold it from gate to drain while off: lshv's hold and input pull-downs, ibias XM11 and its mirrors, MP before VOUT rises, and MD and MB while ea_out is high. Only a cascode in every such branch would bring them under 3.3 V, and MP cannot be cascoded at its area, so the rows that count the drain stay out of reach.
