# The ea_out shunt at half its size

The shunt MS is sized by a rule with margin over mismatch: with MS at half its size, every sample keeps a return ratio positive at DC and 45 degrees or more, at every corner and at every load from 1 uA to 1 mA. The rule is judged on the 30 fixed-seed samples, and other draws at full size can fall below 45 degrees (runs/loop_mismatch.md, Other draws). The run below checks that on a copy of commit 7c16497 with MS drawn 36 um long in place of 18 um, in the schematic and the layout alike, with `signoff sim signoff/carrierrail.toml loop --corner tt,ss_cold,ff_hot --samples 30` (erramp and sdbuf_fb extracted, capacitance only, the other cells from their schematics, 30 fixed-seed samples).

| Corner | 1 uA | 10 uA | 100 uA | 300 uA | 1 mA | Loop gain negative at DC |
|---|---|---|---|---|---|---|
| tt | 84.6 (85.4) | 69.9 (74.7) | 47.4 (58.4) | **45.8** (59.8) | 51.8 (67.5) | 0 of 150 |
| ss_cold | 84.3 (85.9) | 60.6 (76.5) | 48.3 (67.6) | **48.1** (69.1) | 58.2 (75.3) | 0 of 150 |
| ff_hot | 85.9 (86.5) | 74.9 (77.1) | 48.8 (56.7) | **47.5** (56.8) | 53.4 (65.4) | 0 of 150 |

Each figure is the least margin over the 30 samples in degrees, with the nominal devices' figure in parentheses. Every return ratio is positive at DC, and every margin is 45.8 degrees or more, so the rule holds at 18 um with 0.8 degrees to spare at tt, 300 uA. The same draw at full size gives 53.3 degrees there (runs/loop_mismatch.md).

## Sizes tried

Before the last change to sdbuf_fb's track order (see doc/design_notes.md, under Layout), which took 50 fF off ea_out, the same run gave these least margins with MS at half the size named. The shunt's full size is twice the length halved here.

| MS at half size | M3 to M6 | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.3 um by 36 um | 12 fingers | 43.6 | 45.8 | 44.9 |
| 0.3 um by 28.8 um | 12 fingers | 45.4 | 47.3 | 47.2 |
| 0.3 um by 28.8 um | 8 fingers | 44.8 | 46.9 | 46.5 |
| 0.3 um by 36 um | 16 fingers | 38.8 | 40.2 (19 of 30 samples run) | not run |

Sixteen fingers add capacitance at d1, d2 and ea_out, which cost more margin than the smaller mismatch gained, and eight fingers leave more mismatch. A shunt 14.4 um long meets the rule with more room but costs load regulation, whose span is already 9.6 mV at ff_hot against 10 mV with 18 um (row `load_line_span`), and its span was not run.

With MS drawn ten times too long (180 um, the planted fault `sdbuf_fb_ms_long`), erramp keeps its gain, the nominal margin falls to 45.7 degrees at tt and 41.9 degrees at ff_hot, and over 30 samples of `loop_weak` at 100 uA and 300 uA the least margin is 35.6, 37.4 and 34.5 degrees at tt, ss_cold and ff_hot with no sample negative at DC.
