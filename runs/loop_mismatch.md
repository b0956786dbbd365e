# Loop phase margin over mismatch

The loop benches measure the loop gain by double injection on one copy of the loop, the voltage and current injections in two AC runs in turn, so both see one draw of mismatch. The weak-load bench (`benches/loop_weak.sp`) runs 100 uA and 300 uA, and the loop bench (`benches/loop.sp`) all five loads. Each run below is a `signoff sim` with 30 fixed-seed samples, erramp and sdbuf_fb extracted (capacitance only), the other cells from their schematics. A sample number names a draw only within one bench and one circuit.

## Circuit with the ea_out shunt, commit 7c16497

sdbuf_fb shunts ea_out with MS, a diode-connected HV NMOS 0.3 um by 18 um, a tenth of the boost copy MB, and erramp's NMOS mirrors M3 to M6 have twelve 10 um fingers (doc/design_notes.md). All five loads were run once by hand at each corner, `signoff sim signoff/carrierrail.toml loop --corner tt,ss_cold,ff_hot --samples 30`. Least margin over the 30 samples, in degrees, with the nominal devices' figure in parentheses:

| Corner | 1 uA | 10 uA | 100 uA | 300 uA | 1 mA | Loop gain negative at DC |
|---|---|---|---|---|---|---|
| tt | 85.1 (85.9) | 75.3 (79.0) | 55.9 (66.7) | **53.3** (65.8) | 57.4 (71.9) | 0 of 150 |
| ss_cold | 85.6 (86.8) | 72.5 (83.0) | 57.1 (73.2) | **54.1** (73.3) | 63.2 (78.5) | 0 of 150 |
| ff_hot | 86.2 (86.7) | 77.7 (79.5) | 58.7 (66.0) | **56.4** (64.7) | 60.0 (70.8) | 0 of 150 |

The margin is least at 300 uA at every corner, then at 100 uA, then at 1 mA, so the rows `phase_margin_mismatch_tt`, `_ss_cold` and `_ff_hot` run `loop_weak` at 100 uA and 300 uA over 30 samples at their corners. The clean-clone CI at commit 1529e74 read the same least margins there, in the same samples (53.3, 54.1 and 56.4 degrees). The unity-gain frequency on the nominal devices runs from 1.08 kHz at 1 uA to 99.9 kHz at 1 mA at tt (0.87 kHz to 83.1 kHz at ff_hot). With MS at half its size the least margin is 45.8 degrees (runs/shunt_half_size.md).

A first form of this circuit, with the overshoot sink's detector as before (MDS twice MD, MPU 32 um long), gave 29.0 degrees at 1 uA in sample 25 at tt and 49.3 degrees at ff_hot in the same draw. In that sample the sink's detector sat at 0.58 V at 1 uA, so the sink drew current and its slow detector node entered the loop. The detector now trips below 0.4 uA of pass current (doc/design_notes.md), and the 1 uA margins above are within 1.6 degrees of nominal.

## Other draws, commit 7ab6d02

The rows run 30 fixed-seed samples at each corner. Hand runs of `loop_weak` on other draws of the same mismatch models, at commit 7ab6d02, the circuit that CI signs off, show what those samples leave out. Each run is `signoff sim CONFIG loop_weak --corner C --samples 30 --at iload_ua=I --seed S`, with CONFIG `crossings/carrierrail.toml` for the ss_cold_3v6 crossing (ss, -20 C, 3.6 V, VDDC 1.08 V) and `signoff/carrierrail.toml` for tt and ss_cold. Seed S draws the samples numbered S times 10000 plus 1 to 30, none of them CI's.

| Corner | Load | Draws | Seeds | Under 45 degrees, or negative at DC | Loop gain negative at DC | Least margin of the rest |
|---|---|---|---|---|---|---|
| ss_cold_3v6 | 300 uA | CI's 30 | none | 0 | 0 | 46.3 degrees (sample 3) |
| ss_cold_3v6 | 300 uA | 210 | 2 to 8 | 13 | 1 (sample 60005) | 32.8 degrees (sample 50008) |
| tt | 300 uA | 60 | 2, 3 | 0 | 0 | 46.3 degrees (sample 20007) |
| ss_cold | 300 uA | 30 | 2 | 0 | 0 | 48.1 degrees (sample 20007) |
| ss_cold | 100 uA | 30 | 2 | 0 | 0 | 47.2 degrees (sample 20007) |

At the crossing the margins under 45 degrees are 44.7 to 32.8 degrees, in one to three draws of each seed. Sample 60005's loop gain is about 6.0e5 at 10 mHz with a phase of 179.9 degrees, so the loop is positive feedback at DC there, and `measure/post.py` gives it 0 degrees. Sample 20007 is the least of seed 2 at every condition run. ff_hot, 100 uA at tt and at the crossing, and the loads of the loop bench were not run on other draws, and no transient was run on sample 60005.

The runs before the shunt follow.

## Circuit of commit 747ee79

| Corner | Loop gain negative at DC | Least margin, 100 uA | Least margin, 300 uA | Mean and sigma, 100 uA | Mean and sigma, 300 uA |
|---|---|---|---|---|---|
| tt | 0 of 30 | 48.1 degrees | 47.2 degrees | 64.4, 10.2 degrees | 67.0, 10.3 degrees |
| ss_cold | 0 of 30 | 47.6 degrees | 53.0 degrees | 72.5, 11.7 degrees | 75.0, 9.7 degrees |
| ff_hot | 0 of 30 | 52.6 degrees | 48.9 degrees | 63.5, 7.2 degrees | 63.5, 8.8 degrees |

Sample 13 has the least margin at every corner. A sample number names a draw only within this bench and this circuit.

On the nominal devices the least margin over the five loads is 62.3 degrees at ff_hot (100 uA), 63.3 degrees at tt and 72.4 degrees at ss_cold (`signoff sim signoff/carrierrail.toml loop` at the same commit).

## Final circuit, commit 3fb5fd6

After commit 747ee79, M10 became three units and MTB eleven, to keep erramp's PMOS mirror out of gate stress at wake-up (doc/design_notes.md). The extra devices change the order of the instances, so the 30 samples are another draw. At ff_hot 1 of 30 samples (sample 8) has a loop gain negative at DC at 300 uA, and the row `phase_margin_mismatch` stood open in `signoff/pending` until the shunt came in. The same circuit, run by hand at tt and ss_cold at commit d580490 (`signoff sim signoff/carrierrail.toml loop_weak --corner tt,ss_cold`), does worse there than at ff_hot. The ff_hot line is from the clean-clone CI at 2fc36a5.

| Corner | Loop gain negative at DC | Least margin of the rest | Margins of the rest under 45 degrees |
|---|---|---|---|
| tt | 2 of 30 (sample 1 at 100 uA and 300 uA, sample 8 at 300 uA) | 39.5 degrees (sample 5, 300 uA) | 3 of 56 |
| ss_cold | 3 of 30 (samples 1 and 8 at both loads, sample 5 at 100 uA) | 45.1 degrees (sample 2, 100 uA) | 0 of 55 |
| ff_hot | 1 of 30 (sample 8 at 300 uA) | 36.2 degrees | 3 of 58 |

The three attempts below were run at ff_hot alone.

| Attempt | Change from the final circuit | Negative at DC at ff_hot | Least margin of the rest | Nominal least margin |
|---|---|---|---|---|
| 1 | none | 1 of 30 | 36.2 degrees, 3 of 58 under 45 | 61.3 degrees (ff_hot) |
| 2 | MB 3.6 um long | 0 of 30 | 37.0 degrees, 3 of 60 under 45 | 54.9 degrees (tt, 1 mA) |
| 3 | MPT four units on a 127 nA base bias (MN0 5.4 um), M10 two units | 0 of 30 | 38.1 degrees, 2 of 60 under 45 | 56.1 degrees (ff_hot) |

Each attempt is `signoff sim signoff/carrierrail.toml loop_weak --corner ff_hot` and `loop` on the extracted core, with the change built from the schematic and the layout script. None meets the row. The final circuit is attempt 1.

## Circuit before the boost was cut, commit ea707c2

The same bench on the circuit with MPT at two units on a 163 nA base bias and MB two 0.6 um fingers 0.6 um long (its enables then at VIN, which moves the nominal figures by under 3 degrees).

| Corner | Loop gain negative at DC | Least margin of the rest | Samples under 45 degrees |
|---|---|---|---|
| tt | 4 of 30 (samples 7, 15, 18, 21) | 40.5 degrees | 7 |
| ff_hot | 2 of 30 (samples 7, 18) | 32.4 degrees | 11 |

The cause and the fix are in doc/design_notes.md, under the regulation loop.

## One copy against two, at the corners

On the nominal devices the one-copy bench gives the figures of the former two-copy bench, both run on the circuit of commit 39b0374 (`signoff sim signoff/carrierrail.toml loop --corner ...`, the two-copy deck at 39b0374 and the one-copy deck at ea707c2). Phase margin in degrees at 1 uA, 10 uA, 100 uA, 300 uA and 1 mA:

| Corner | Two copies | One copy |
|---|---|---|
| tt | 84.09, 71.78, 54.34, 64.22, 76.21 | 84.09, 71.78, 54.34, 64.23, 76.21 |
| ss_cold | 85.81, 68.94, 62.23, 71.46, 80.47 | 85.81, 68.93, 62.27, 71.47, 80.47 |
| ff_hot | 86.27, 76.56, 49.50, 57.00, 72.00 | 86.27, 76.56, 49.50, 57.00, 72.00 |

The tt figures come from hand runs of the same decks (the one-copy deck in its form with the load changed by `alter` and `optran` per load).
