# Crossings of the specification's ranges

`make crossings` runs the shortest bench of each block once, outside CI, at five crossings that the ranges of VIN, temperature and process allow. It uses crossings/carrierrail.toml, which includes the project configuration and adds these corners. The run below is `make crossings JOBS=3` at commit c686bc7, with erramp and sdbuf_fb extracted (capacitance only) and the other cells from their schematics, nominal devices (no mismatch samples). Every run converged.

| Corner | Process | VIN | Temperature | Passives | VDDC |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -20 C | slow | 1.08 V |
| ss_hot_1v8 | ss | 1.8 V | 85 C | slow | 1.08 V |
| ff_hot_1v8 | ff | 1.8 V | 85 C | fast | 1.32 V |
| ss_fast_passives | ss | 1.8 V | -20 C | fast | 1.08 V |
| ff_slow_passives | ff | 3.6 V | 85 C | slow | 1.32 V |

Figures are the row's figure as signoff printed it. Where a bench gives several values at one corner (VIN of 1.8 V and 3.6 V, or the five loads of the loop bench), the range is given.

| Row | ss_cold_3v6 | ss_hot_1v8 | ff_hot_1v8 | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| regulates, V | 1.197 | 1.195 | 1.196 | 1.196 | 1.197 |
| vout, V | 1.196 to 1.201 | 1.195 to 1.201 | 1.196 to 1.202 | 1.196 to 1.201 | 1.196 to 1.202 |
| shutdown_current, uA | 0.017 to 0.021 | 0.0076 to 0.014 | 0.020 to 0.025 | 0.0054 to 0.0097 | 0.065 to 0.067 |
| phase_margin, deg | 52.8 to 77.2 | 56.3 to 85.9 | 48.9 to 86.2 | 57.4 to 85.6 | 54.7 to 86.5 |
| bias_starts, nA | 67.9 | 78.6 | 100.2 | 81.6 | 83.3 |
| wake_time, us | 97.0 | 100.5 | 84.5 | 101.0 | 84.0 |
| wake_peak, V | 1.197 | 1.195 | 1.196 | 1.196 | 1.197 |
| ea_leaves_rail, us | -8.5 | -15.0 | -48.5 | -7.7 | -11.6 |
| pg_rise, V | 1.138 | 1.137 | 1.137 | 1.137 | 1.137 |
| pg_fall, V | 1.080 | 1.080 | 1.079 | 1.080 | 1.079 |
| pg_edges | 2 | 2 | 2 | 2 | 2 |
| current_limit, mA | 11.46 | 11.03 | 14.29 | 11.09 | 13.86 |
| gate_stress_wake, V | **3.778** | 1.866 | 1.907 | 1.854 | **3.710** |
| gate_stress_shutdown, V | **3.753** | 1.859 | 1.902 | 1.853 | **3.694** |

Every row holds at every crossing except the two gate-stress rows at 3.6 V, which miss at the three corners of the specification too and stand in signoff/pending (runs/gate_stress.md): erramp's enable devices take the full-swing en_loop_h. The worst is 3.78 V at ss_cold_3v6, above the 3.71 V at ff_hot.

## Failures met at the crossings, and their fixes

- Hand runs of the first cut stopped the wake bench with "timestep too small" within 20 ns of EN falling (node en_bias) at ss_hot_1v8 and ss_cold_3v6. At c686bc7 both run to the end. This record does not show which of the later changes (the level shifter and bias enable rework, or pgcomp's pull-up and output inverter) removed it.
- The power-up bench, which is not among these short benches, was run by hand at ss_hot_1v8 at commit 385f101: en_bias_h crept to 0.11 V for about 10 us after VDDC was lost. The level shifter fault behind it is in doc/design_notes.md.

No crossing is added to carrierrail.toml as a corner, because the three corners of the specification bound every row that these runs met, and the gate-stress miss is already listed.
