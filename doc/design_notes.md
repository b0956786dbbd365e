# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from schematic runs of `signoff sim` unless the entry says otherwise.

## Regulation loop

**Phase margin of 15 to 27 degrees from 100 uA to 1 mA.** The first erramp had about 47 dB and its output pole sat near the crossover. Worse, fb is a 600 kohm node, and the swing of erramp's tail (moved by the boost current) coupled into it through the input pair's gate capacitance, which rolled the divider's ratio off near 30 kHz. A 5 pF MIM capacitor across the upper half of the divider puts a zero near 27 kHz and lowers fb's impedance where it matters. With that, less boost turned out better: three times MD's current gave 40 degrees at ff_hot and 100 uA, three eighths of it gives 53 degrees. Margins are now 53 to 88 degrees over the three corners.

**The folded cascode of the plan had too much gain.** With the output pole dominant, erramp's pole must sit three times above the crossover, which bounds its gain to about 52 dB at 1 mA and 57 dB at 1 uA, while a folded cascode with a cascoded load gives over 70 dB. erramp is a symmetrical (current-mirror) amplifier instead: PMOS input pair, NMOS diode loads, a cascoded PMOS mirror on the VIN side and a plain NMOS sink on the VSS side, whose length sets the gain near 50 dB. Every branch follows the tail, so the boost cannot starve a fold sink (the failure of R1), and the cascoded VIN side keeps line regulation small.

**The boost is a copy of MD, not of MR.** MB has MD's gate drive and copies its current exactly. Its cap is MTB on the same limit line as MT, which the plan's MR2 on pgate could not share, because MR2's current would have to be mirrored back to VSS first.

**+28 mV of systematic offset at VOUT.** M5 (the fb side's copy into the PMOS mirror) sat at 2.3 V of VDS against 0.6 V on its diode M4. An NMOS cascode (M5C) now holds M5 at M4's VDS.

**erramp dead at ss_cold.** M5C's gate on the tail node left M5 without VDS while fb was near 0 V at the start of a wake-up, and the PMOS cascode bias came from the vref side's current, which is zero while fb is low. Both biases now come from a stack fed by the bias diode (MPK, MK2, MK1), so they exist before the input pair balances.

**Current limit of 5.7 mA at ss_cold.** The wake-up ramp was too slow for the 200 us budget. MT grew from 100 um to 150 um. From the VOUT slope in the wake bench (0.3 V to 0.9 V, plus the 1 mA load) the ramp now carries 7.9 mA at ss_cold, 14 mA at tt and 15 mA at ff_hot. That is still just under the 8 mA floor of the plan's current-limit window at ss_cold, while the wake-up time there is 116 us against 200 us.

**Mismatch sigma of 20.8 mV at VOUT.** The mirror devices were 2 um2 each. The NMOS mirrors are now 19 um2, the input pair 40 um2 and the PMOS mirror 16 um2, for 9 to 11 mV of sigma at VOUT.

**Current limit of 8.6 mA to 26.5 mA over mismatch, and 2.6 times from ss_cold to ff_hot.** The limit diode and its PMOS mirror were 0.3 um devices. Three attempts, each run with the climit bench on the schematic:

| Attempt | Change | ss_cold | ff_hot | Ratio |
|---|---|---|---|---|
| 1 | MLD one 4 um finger of the MT array (0.6 um long), MPC and MPC2 at 10 um2, 600 nA into MLD | 9.35 mA | 24.2 mA | 2.59 |
| 2 | beta multiplier devices 3 um by 12 um against VIN and mismatch | 8.30 mA | 20.6 mA | 2.48 |

**The climit bench read the short before it had settled, and the settled limit at ss_cold was 7.92 mA.** The model's limit run gave 7.91 mA at ss_cold where the climit bench gave 8.74 mA. A hand run of the climit deck to 300 us showed why: the bench averaged the short from 15 us to 25 us after it began, while the output capacitor was still emptying into the 10 ohm load from the overload's 0.62 V, and the current there fell from 8.77 mA to 7.92 mA by 40 us (16.53 mA, not 17.64 mA, at ff_hot). The bench now reads the short from 40 us to 60 us after it begins, within 0.05% of its final value. It also drives the analog top through its level shifters at the sequencer's enable times instead of the whole circuit with its 2 MHz co-simulated clock, which brought one run from about 120 s to about 15 s with the same figures (12.55 mA, 7.92 mA and 16.54 mA at tt, ss_cold and ff_hot). MT then went from 100 to 110 unit fingers, which re-centres the limit at 8.65 mA, 13.74 mA and 18.10 mA (`signoff sim` of climit at the three corners, extracted core), 11.91 mA to 15.07 mA over 30 samples at tt, and the model's limit at 8.65 mA, 13.74 mA and 18.13 mA.
| 3 | the whole limit array at 1.2 um | 8.81 mA | 17.7 mA | 2.01 |

ff_hot at 1.8 V gave 15.8 mA against 24.2 mA at 3.6 V, so the supply and not the temperature made most of the spread. Lengthening MPC and MPC2 from 5 um to 10 um moved it by under 1%. The cause was DIBL in MT, whose drain follows ea_out (0.35 V at ss_cold, over 1 V at ff_hot) while MLD's sits at its own gate. At 1.2 um the limit is 8.8 mA, 13.6 mA and 17.7 mA at the three corners, and 11.3 mA to 15.6 mA over 30 samples at tt.

**The overshoot sink stayed on at light load.** With MPC's W/L lowered, MPU's pull-up rose to 4.7 nA, which MDS could not hold down at the 8 nA of driver current that 1 uA of load needs, so det sat at 0.61 V and MSW drew 486 nA at tt. MPU is now 32 um long (2.3 nA), and the sink draws under 1 pA at tt and 11 pA at ff_hot.

**VOUT sigma of 10.6 mV.** A run with one device group's mismatch at a time (24 samples, tt, 1 mA) put 6.1 mV on M3 and M4, 6.1 mV on M5 and M6, 1.8 mV on the input pair, 2.1 mV on the PMOS mirror and 0.9 mV on the divider. Three attempts, each with 24 samples at tt and the loop bench at ff_hot on the schematic:

| Attempt | Change | Sigma at 1 mA | Phase margin at ff_hot |
|---|---|---|---|
| 1 | M3 to M6 from 16 um to 40 um, 1.2 um long | 8.5 mV | 48 degrees |
| 2 | as 1, with the input pair at 32 um and M7, M8 at 16 um by 4 um | 6.8 mV | 38 degrees |
| 3 | as 1, with M3 to M6 at 2.4 um | not run | 23 degrees |

The NMOS mirrors run in weak inversion, so their offset goes with the square root of their area, and their length sets erramp's gain. Longer devices raise the gain and lower erramp's pole together, which is what the phase margin cannot afford. Attempt 1 is kept. The sigma row stays open with its figure.

**Phase margin of 38.7 degrees at ff_hot, 100 uA, on the extracted core.** ea_out carried 110 fF of wiring (52 fF in erramp, 58 fF in sdbuf_fb, 16 fF of it to pgate) against the 10 fF estimate, so erramp's pole fell towards the crossover where the boost is still small. The signal tracks of both layouts went to twice their pitch (41.3 degrees), and erramp's base bias doubled to 200 nA (49.1 degrees at ff_hot, 54.2 at tt). Ground current at tt rose from 2.02 uA to 2.54 uA.

**The AC operating point failed at tt after the reference was lengthened.** The 2 ms source ramp of `optran` stopped with "timestep too small" at tt with a 1 us step and at ff_hot with 500 ns in the supply-rejection bench. A 250 ns step runs at the three corners in both benches.

**The loop turned conditionally stable over mismatch through erramp's boost.** Over 30 mismatch samples at tt on the schematic, the loop gain at 100 uA or 300 uA was negative at DC in 6 samples, and the least margin of the others was 49.9 degrees against 64.3 degrees on the nominal devices (the weak-load loop bench at commit ea707c2, by hand). In such a sample the return ratio sits at 180 degrees at DC and its phase climbs toward +90 degrees within a few hundred hertz, so a pole of the loop has moved into the right half-plane. The cause is a second loop: ea_out drives MB, MB's current joins the bias diode MPB, and MPT turns it into more tail current, which reaches ea_out again unless the two mirror paths to ea_out scale exactly alike. One device group's mismatch at a time located it (same bench, 30 samples, every other device at `mm_ok=0`):

| Group with mismatch | Samples negative at DC | Least margin of the rest |
|---|---|---|
| every device | 6 | 49.9 degrees |
| M3 to M6 | 5 | 48.6 degrees |
| M4, M5 | 4 | 53.5 degrees |
| M3, M6 | 0 | 50.6 degrees |
| M7, M8 | 0 | 55.6 degrees |
| M1, M2 | 0 | 62.6 degrees |
| cascodes M5C, M7C, M8C | 0 | 63.6 degrees |
| bias devices of erramp | 0 | 63.3 degrees |
| sdbuf_fb | 0 | 62.5 degrees |

In one failing sample, holding MB's gate at its operating voltage with a DC source made the loop gain positive again (52.5 degrees at 100 uA on the extracted core at tt). Holding only MPT's gate did too, while holding only MPK's gate (the cascode bias stack) did not, so the path runs through the tail and the fb side's mirror M4 and M5. The gain of that loop goes with the share of the tail that MB supplies and with MB's gm over its current. Halving MB alone still left 5 samples negative, and removing the boost dropped the margin at 1 mA to 25 degrees, so the boost stays and its share shrinks instead. MPT is now six units on a base bias that MN0 lengthened to 8 um sets at about 85 nA, and MB is one 0.3 um finger 1.8 um long, a seventy-fifth of MD. At 100 uA MB then supplies about a tenth of the tail instead of half, and the gate pole still follows the load through MD and MR, which did not change. Over 30 samples on the extracted core at ff_hot, every loop gain is positive at DC and the least margin is 48.9 degrees, and the nominal margin is at least 62.3 degrees at every corner and load (`signoff sim` of loop_weak and loop at commit 747ee79). The ground current rose from 2.56 uA to 2.80 uA at tt. A base bias of 110 nA (MN0 6 um long) gave 3.20 uA, over the 3 uA stretch row, and its least margin at ff_hot was 42.6 degrees. On the final circuit, with M10 at three units and MTB at eleven (below), the row is not met: in another draw of 30 samples at ff_hot, sample 8 has a loop gain negative at DC at 300 uA, and two further attempts did worse (runs/loop_mismatch.md).

**The six-unit tail pulled erramp's PMOS mirror gate to VSS as the loop woke.** With MPT at six units, the wake run put 3.58 V from gate to physical source on M7 and M8 at the 3.6 V crossings and 3.28 V at tt, against 3.14 V before (`make crossings` and `signoff sim signoff/carrierrail.toml wake`, at the circuit of commit 747ee79). As en_loop rose with VOUT at 0 V, the whole tail flowed through M5 into pm, but the PMOS cascode M7C could pass only what its gate bias vcp allowed, and vcp came from M10 on a current that was still the bias diode's, a sixth of the tail instead of a half. pm fell to 0.04 V and ea_out jumped to 2.4 V. M10 is now three units, so vcp follows the tail as before, and the wake run gives 3.14 V at ff_hot and 2.95 V at tt (`signoff sim` of wake after the change). MTB, which caps MB's current, went from 33 units to 11 at the same time, so that the tail stays near 40 uA when erramp sits at its high rail in current limit, as it did with two units. That change alone did not move the stress.

**The boost's inner loop took its sign from mismatch.** On the circuit above, the return ratio at 100 uA or 300 uA was negative at DC in 2 of 30 samples at tt, 3 at ss_cold and 1 at ff_hot, and three resizings of MB and MPT did not change that (runs/loop_mismatch.md). The inner loop's gain is about (k·gm(MB)·(ε + s·g(MS)/gm(MB)) − g(MS))·R_out, where k is MPT's ratio to the bias diode, ε the relative mismatch of the two mirror paths' response to the tail current, s the boost's share of the tail, and R_out erramp's output resistance near 50 dB. Without a shunt the first term alone sets the sign, and a 50 dB node turns an ε of 1% to 2% into an inner gain above one with the mismatch's sign. Resizing the boost moves that threshold but keeps the rule. ea_out now carries MS, a diode-connected HV NMOS 0.3 um by 18 um, a tenth of MB, whose conductance follows the load with MD's and outweighs the boost's mismatch-made term in the draws that CI runs. MS also lowers erramp's gain as the load rises, and the unity-gain frequency at 1 mA is 99.9 kHz at tt on the extracted core. erramp's NMOS mirrors went from four to twelve 10 um fingers at the same time, which lowers ε and the sigma of VOUT (4.6 mV at tt, runs/vout_sigma.md). Over 30 samples on the extracted core every return ratio is positive at DC at the three corners and five loads, and the least margin is 53.3 degrees (tt, 300 uA). Other draws can fall below 45 degrees, and at ss, -20 C, 3.6 V and 300 uA a draw was seen whose loop gain is negative at DC (runs/loop_mismatch.md, Other draws). The rule for its size is that MS at half its size still gives every sample 45 degrees or more at every corner and load, so the shunt outweighs the mismatch of those samples twice over. At 36 um the least margin is 45.8 degrees (runs/shunt_half_size.md). ea_out still reaches the limit drive with MS in place: the current into a short after a wake-up reads 13.60 mA, 8.65 mA and 17.90 mA at tt, ss_cold and ff_hot against 13.63 mA, 8.65 mA and 17.91 mA before, and the wake-up ramp at ss_cold runs at the limit until VOUT is within 0.2 V of its level. The price is load regulation, since MS lowers the DC loop gain at light and medium load: VOUT spans 7.7 mV to 9.6 mV over 1 uA and 1 mA at VIN 1.8 V and 3.6 V (row `load_line_span`, at most 10 mV), which is why MS is no larger.

**Sixteen-finger mirrors cost margin.** Twelve fingers were chosen over sixteen because sixteen loaded d1, d2 and ea_out enough to lower the nominal margin at ff_hot by about 4 degrees, and the least margin with MS at half its size fell to 38.8 degrees at tt. Eight fingers gave 44.8 degrees there with a larger shunt (runs/shunt_half_size.md).

**The overshoot sink turned on at 1 uA in a mismatch sample.** Running all five loads over mismatch after the shunt went in, sample 25 at tt read 29.0 degrees at 1 uA. There the sink's detector node det sat at 0.58 V, so MSW drew current from VOUT and the slow det node joined the loop. The detector compares MDS against the pull-up MPU, and MD, at VIN less a threshold of drain voltage, carries several times more current per width than MDS at a few hundred millivolts, so the trip lay at 0.7 uA to 2.2 uA of pass current over 30 samples at tt, against the 1.5 uA that the load, the divider and pgcomp draw at the lightest load. The trip was measured with a DC sweep of ea_out on sdbuf_fb with passdev and ibias, VOUT held at 1.2 V, reading the pass current where det crosses 0.3 V. MDS is now eight times MD (40 fingers) and MPU 64 um long, which puts the trip at 0.11 uA to 0.26 uA at tt and at most 0.37 uA at ss, -20 C, 3.6 V, the worst of the crossings run. MPU alone four times longer in a series stack gave the same trip, but it would have widened sdbuf_fb by about 200 um. The sink still turns on once erramp sits at its low rail, more slowly, with about 1 nA charging det.

## Bias and start-up

**iref low at the first try.** The reference NMOS runs in moderate inversion, so the weak-inversion formula underestimated the voltage across the rppd resistor. The resistor was tuned by simulation to 325 um for 100 nA at tt.

**The reference started without its start-up branch.** With the pbias wire load referred to VSS, a VIN ramp pushed current into the pbias diode and the loop of gain four started by itself. The wire load is referred to VIN, where the line runs; the layout must keep pbias beside VIN.

**Operating points at ss_cold fell into the zero-current state.** The start-up branch was purely capacitive, so in DC the zero state was a valid solution. A pull-up of a few nA (M15 to M17) now holds the kick node high while iref is zero, so only the running state solves DC. AC benches still take their operating point from a 2 ms ramped transient (`optran`), because Newton's method alone reached a state at ss_cold, 1 mA, where the loop did not respond.

## Power good and control

**pgcomp kept deciding without bias.** Long LV NMOS devices conduct with no gate drive, so the mirrors carried leakage. A detector compares the mirrored bias with eight times a zero-drive reference and forces the output low.

**pgcomp's offset of 1.3 mV to 4 mV and ramp lag.** The second stage did not trip at the first stage's balance point and its gate loaded the first stage. It is now twice M4's W/L at a quarter of the area.

**pg_raw chattered at the crossing.** The second stage's switching kicked the high-impedance node back through the trip point. A gate capacitor (MCX) on that node fixed it. A Schmitt trigger was tried as well and later removed, because it stalled the simulator (see below).

**PGOOD stayed high for 78 us after VIN fell to 0.6 V.** With ibias stopped, the bias-loss node rose only on the leakage reference's few picoamps, so pg_raw followed VOUT down to 0.65 V (vindip at tt on the old cell: 78.5 us). An LV PMOS with its gate on VSS (first five of 100 um in series, now one 500 um gate) pulls that node up with 9 nA to 12 nA near 1.1 V at every corner, which MDET's 32 nA to 58 nA overcomes while the bias is there. pg_raw falls about 2 us after the bias stops, and PGOOD falls 1.0 us (tt) and 1.5 us (ss_cold) before VOUT reaches 1.08 V.

**At ff_hot, 0.6 V on VIN still leaves 12 nA of bias.** ibias keeps running there, MDET matches the pull-up and pgcomp stays biased at a fifth of its current. It then falls on its threshold, and x2's discharge by MS into MCX set the delay (3.7 us with MCX at 9 um2). MCX is now 4 um2, for 1.7 us. At 2.25 um2 the VIN-dip run at ss_cold stopped with "timestep too small" as the trigger flipped during the wake-up, while 3 um2 and larger ran.

**PGOOD fell 5.7 us after VOUT passed 1.08 V in the overload.** out1 had to swing about 0.3 V onto M5's 15 um2 gate with the small current of a slowly growing overdrive, which took 4.1 us at 10 mV/us on the comparator alone. M5 keeps twice M4's W/L at 1.35 um2, which brings that under 1 us at every corner, and the overload delay is now 1.7 us to 2.3 us with the synchroniser. The thresholds moved by under 1 mV, and pg_raw still has exactly two edges per ramp in all 30 mismatch samples.

**pgcomp read good below about 0.6 V.** MVS, a 4 um PMOS with its gate on vref, now feeds the second stage. It passes MS's current only while VOUT exceeds vref by a PMOS threshold, so below 0.85 V at tt (0.98 V at ss_cold, 0.71 V at ff_hot) MS holds x2 low, or MEN does without bias. It draws no current of its own. The overload bench did not show the re-rise on the old cell, so there it only checks that PGOOD stays low.

**PGOOD fell 5.1 us after VOUT passed 1.08 V in the VIN dip at ff_hot.** With the reference devices lengthened, ibias still ran at about a fifth of its current with VIN at 0.6 V, which MDET at twice the pull-up's current did not flag, so the comparator fell on its threshold at a fifth of its bias (4 us from VOUT's crossing to pg_raw). MDET is now 30 um long, so it loses to the pull-up below about a third of the bias, and PGOOD falls 7.7 us before VOUT reaches 1.08 V.

**"Timestep too small" at node vref whenever pgcomp's output flipped.** Two to five of every 60 mismatch samples stopped at the flip during the wake-up (accuracy at tt: samples 2, 4 and 9 of 30), and one of 30 in the slow pgcomp ramp. The node named was only where the capacitive currents were largest: with vref driven through 1 ohm it was still named. Two things set it off. The five 100 um PMOS in series that pulled up the bias-loss node left four inner nodes with no conductance while VOUT was 0 V (one sat at -5 V after en_bias rose), and the inverter's feedback pair made a second regenerative loop inside the tap-switching one. Removing either made 60 of 60 wake-up samples converge. The pull-up is now one 500 um gate with the same 10 nA, and the output is a plain stacked inverter, since the tap switching already gives the 57 mV of hysteresis. With both, 60 of 60 wake-up samples and 60 of 60 pgcomp ramp samples ran (hand runs on the schematic, seeds 1 to 60), and the pgcomp bench's pg_edges row checks that pg_raw still has exactly two edges per ramp. Filtering vref with rppd or a MIM, larger route loads on the output nodes, M5 and MCX sizes, gmin, abstol, chgtol, itl4 and a maximum step only moved which samples failed.

**Level shifter pull-up too strong and hold too slow.** One long PMOS could not stay at a few nA at 3.6 V, and the hold node lagged a fast VIN ramp at ss_cold. The pull-up became a short diode in series with two 100 um devices (6 nA at ff_hot), whose short diode was dropped later (below), and a gate capacitor to VIN makes the hold node follow the ramp.

**The enables stayed high when VDDC was lost at ss_cold.** At VIN 1.8 V and -20 C, lshv's hold node reached only 0.36 V after VDDC fell, two HV PMOS diode drops below VIN, which does not turn on M31 and M38. en_bias_h and en_loop_h floated at VIN and VIN current rose to 0.57 uA (power-up bench at ss_cold, commit 385f101). The hold pull-up now has one diode (M12), so the node stops one drop below VIN. The enables fall 36 us to 38 us after VDDC is lost at ss_cold and at once at tt and ff_hot (hand runs), M13 still sees at most VIN less a threshold, and the power-up rows hold at the three corners. Making M12 half as long only moved the fall from 38 us to 36 us, so M12 stays at 100 um.

## Gate stress

The wake and shutdown benches save the voltage of every MOS terminal, and `measure/stress.py` prints `max_vgs_v`, the largest voltage from an HV gate to either channel terminal over the run, with the device it came from. It also names the worst HV device measured to its physical source (the lower terminal of an NMOS, the higher of a PMOS), because an off device with VIN on its drain and 0 V on its gate counts in the first figure. That figure therefore stays near 3.6 V at ff_hot until every mirror is cascoded. `max_vgs_lv_v` is the largest voltage from an LV gate to either channel terminal, which the kit rates for 1.5 V.

**14 V to 28 V across the ibias pull-up.** M16 and M17, two 100 um PMOS in series with their gates on VSS, left the node between them held only by their own channels. When M11 preset kick at EN fall, the quasi-static charge partition of the saturated M17 drove that node to -14 V at ff_hot and -28 V at ss_cold in the model. The pull-up is now a chain of diode-connected devices, so every node carries a gate and no gate holds more than its share of VIN. The kick capacitor, a PMOS gate that held all of VIN while kick was low, is now a 7 um MIM.

**pgcomp's bias diode took 2.5 V at every bias enable.** When en_bias rose, M13, whose gate kick was still at VIN, drew 19 uA from the pbias diode M3 through the 0.5 um by 0.6 um M14 until M12 had cleared kick. pbias fell to about 0.5 V, M5 sourced microamps instead of its 45 nA, and pgcomp's LV diode XMB, the only path from ibias_pg, rose until it carried them. XMB and its mirrors XMT, XMDET and XMS took 2.46 V at tt and 2.57 V at ff_hot for about 0.2 us at every wake-up (wake and shutdown runs of `signoff sim` at commit d4cce66), where the kit allows 1.5 V. M14 is now 0.15 um by 4 um, so the VDDC on its gate holds the injection to about 2 uA, and ibias_pg peaks at 1.12 V at ff_hot, 0.93 V at tt and 0.72 V at ss_cold before it settles at 0.31 V to 0.42 V (`signoff sim` of wake and shutdown at the three corners after the change). Two other limits were dropped. M14 at 0.5 um by 20 um gave 0.74 V, but as en_bias rose in 0.1 ns the quasi-static charge of its long channel, drawn from a drain that M13 can charge but not discharge, lifted inject to 20.9 V at ff_hot, 19.8 V from M14's gate. A short M14 over a 0.78 Mohm rhigh resistor gave 0.89 V with no such lift in a hand run of ibias and pgcomp, but the resistor added random draws ahead of erramp and sdbuf_fb in every bench. With those draws the loop's margin over mismatch fell to 43.0 degrees at ss_cold and 300 uA (sample 16), where the same 30 seeds give 53.8 degrees without it, so the margin depends on the draw (`signoff sim` of loop_weak at ss_cold with and without the resistor). The 4 um channel still lifts inject as en_bias rises, to 3.94 V at ff_hot against 3.16 V with the short M14, which puts 2.89 V from M14's gate to its drain. A 6 um channel gave 0.96 V on ibias_pg but 4.6 V on inject. The slower injection moved EN to PGOOD at ss_cold with VDDC and EN up before VIN from 123.6 us to 131.6 us (power-up run), and left every other row within its former figure.

**The trim lines lifted their complements above VDDC.** The new row read 1.54 V at ff_hot, 1.48 V at tt and 1.41 V at ss_cold on the divider's level-3 switches 7 ns into the run, when the sequencer's reset code raised trim3 with a 0.2 ns edge. Each trim line ran beside its complement on Metal3, 0.4 um apart, with 3.9 fF between them at level 3 and 11 fF at level 0, and the 0.3 um inverter PMOS could not hold the complement at VDDC through the edge. In a hand run of the extracted divider behind sg13g2_buf_1, every level's complement reached 1.56 V to 1.58 V at ff_hot when its trim bit rose. A VSS line now runs between the two lines of each level, 1.4 um apart, and each inverter PMOS is 1 um wide. That leaves 0.7 fF (level 3) to 5.6 fF (level 0) between the lines, most of it along the switches' own gate wires, and in the same hand run the complements peak at 1.35 V (level 3) to 1.40 V (level 0) at ff_hot and 1.41 V at ff, -20 C. In the wake and shutdown runs the LV figure is now 1.35 V at ff_hot on the level-3 switches, and 1.25 V at tt and ss_cold on pgcomp's output inverter and the sequencer's AND gate, which sit at VOUT and VDDC. The divider grew from 15077 um2 to 15375 um2.

**lshv's hold stack swung to -4 V during the VIN ramp.** The node between M12 and M13, both gated by VDDC, had the same weakness and put 5.3 V across M12 at ff_hot. M12 is now diode-connected and the hold capacitor is a MIM. M13 stays gated by VDDC, because with a third diode in its place lshv took 16 us instead of 2 us to drop its output after VDDC was lost at ff_hot.

**PMOS switches held all of VIN in shutdown.** ibias M6 and M11 and passdev MSP had their sources at VIN and their gates on the full-swing enable. lshv now drives out_p from a latch whose pull-downs reach it through PMOS cascodes on vlo, which sits four diode drops below VIN, or at VSS at low VIN. The NMOS switches of ibias and sdbuf_fb take the VDDC-level enables, which the sequencer drives and which are low without VDDC. This alone left the figure at ff_hot unchanged, because the full-swing latch that erramp's enable needed was still there.

**The full-swing latch held all of VIN.** Its PMOS held VIN from gate to source in steady state, and its set node dipped 0.47 V below VSS through M6's gate capacitance as set_b fell (4.07 V at ff_hot). The full-swing output for erramp is now built from the clamped latch: a PMOS whose gate is q_b, a PMOS cascode on vlo, an NMOS cascode on VDDC above the in_b pull-down, and the hold pull-down. The unclamped latch is gone, and no device of lshv holds more than 3.3 V to its physical source. That output stage went too, once erramp took en_loop_p and en_loop_b (below).

**lshv is slow at ss_cold.** At VIN 1.8 V the cascodes stop q_b and out_p about a threshold above VSS, so the PMOS they drive see only 1 V of gate drive. out_p takes 30 us to rise and en_loop_h 6 us, which leaves the wake-up time at ss_cold at 121.5 us. The full-swing output PMOS was 6 um wide for that reason, until that stage went. Wider latch loads stall the latch at ss_cold, because the pull-downs reach them through cascodes that weaken near VSS.

**The vlo stack took all of VIN.** With the four PMOS diodes in one well, the body effect of the lower ones left vlo near 0 V at tt and 3.5 V on the cascode gates at ff_hot. Each diode has its body on its own source, and vlo sits at 0.84 V at tt and 1.47 V at ff_hot.

**out_p sank below its clamp.** The cascode stops out_p only while it conducts. In DC its subthreshold current, opposed only by the off latch PMOS, drained out_p to 0.36 V at tt (3.0 V below VIN) and 0.42 V at ff_hot (3.2 V). NMOS keepers from v3 now hold out_p and q_b a threshold below v3, 0.89 V at tt and 1.46 V at ff_hot.

**The vlo sink swung past VIN as VDDC rose.** The sink was first three 100 um NMOS in series on VDDC. In a hand run of the shutdown bench with VDDC held at 0 V for 100 us and then ramped, the nodes between them reached 6.1 V at ff_hot, 5.2 V from gate to drain. One 300 um device has no inner node and sinks the same current.

**ibias did not start at ss_cold on the VDDC-level enable.** M14's source was nbias, which sits at 0.45 V while the injection runs, so 1.08 V on its gate left it nearly off and Iref stayed at 0.04 nA. The injection now sinks to VSS, where M14 has all of VDDC. The nbias pull-down and its enable inverter (M7 to M9) are gone, because nbias falls through M1 once M6 has cut the reference.

**erramp's enable devices held all of VIN.** XMEP, XMEN, XMPE and XMNE took the full-swing en_loop_h, 3.70 V to their physical source at ff_hot, where en_loop_h dipped 0.1 V below VSS as it rose, and 3.39 V at tt. XMPE, which ties erramp's bias to VIN when disabled, now takes en_loop_p, and XMNE, which holds ea_out low, takes en_loop_b, the VDDC-level complement of en_loop from lshv's own input inverter. The inverter XMEP and XMEN is gone, and so is lshv's full-swing output stage (M34 to M38), which nothing else used. In the wake and shutdown runs the largest voltage from a gate to its physical source is now 3.14 V at ff_hot, on ibias XM13 as the kick capacitor lifts its gate while ibias starts, and 3.05 V at tt (clean-clone CI at commit 5fbe15b, erramp and sdbuf_fb extracted). Without VDDC, en_loop_b is low and XMNE is off, so ea_out is then held by nothing. The amplifier is unbiased then and pgate is tied to VIN, so VOUT and the VIN current stay as they were (power-up rows). With en_bias_h and en_loop_h gone, the power-up row `powerup_enables_low` reads the gate drive that en_bias_p and en_loop_p give their PMOS switches, at least 0.9 V, in place of the full-swing enables' level. It is least, 0.98 V, at ff_hot as VIN is removed without VDDC (clean-clone CI at commit 5fbe15b).

**ea_out rose to 1.7 V as ibias started at ss_cold.** On en_loop_p, the 0.3 um XMPE has only about 1 V of gate drive at VIN 1.8 V, because en_loop_p stops a threshold above vlo. When en_bias rose, nbias overshot to 1.18 V and XMN0 pulled boost down to 0.62 V, the PMOS mirrors woke with pm floating, and ea_out rose to 1.70 V for 150 ns against the 0.3 um XMNE on 1.08 V of gate drive (wake run at ss_cold). The loop was still disabled, so pgate stayed at VIN, but the glitch read as ea_out leaving its rail 98 us before VOUT reached 1.14 V. XMPE is now 2 um and XMNE 1 um. boost then dips only to 1.37 V, ea_out stays at 0 V until en_loop rises, and ea_leaves_rail reads -10.7 us at ss_cold as before.

**What still holds more than 3.3 V.** Counting the drain as a source, off devices with VIN from gate to drain stay over 3.3 V at ff_hot (3.64 V in both runs): lshv's hold and input pull-downs XM29 to XM31, ibias XM11 while kick is low and its mirrors, MP before VOUT rises, and MD and MB in current limit. Those need a cascode in every branch, and MP cannot be cascoded at its area, so the rows gate_stress_wake and gate_stress_shutdown stay out of reach. The rows gate_source_wake and gate_source_shutdown hold the kit's rule, to the physical source.

## Output trim

**fb floated while VOUT ramped.** The first tap tree was PMOS switches alone, gated low to select. While VOUT ramps from 0 V the taps sit below a PMOS threshold, so no switch conducted and erramp's input hung on its own capacitance. The 16-code sweep at ss_cold stopped with "timestep too small" at 42 us, as the loop was enabled. Every switch is now a transmission gate, whose 0.3 um NMOS conducts while the taps are low, and whose PMOS conducts at the 0.6 V of a settled tap, where the NMOS at ss, -20 C and a 1.08 V gate is off. With VDDC lost every gate is low, every PMOS is on and fb still reaches the string.

**The AC benches ran at code 0000.** The loop benches take their operating point from `optran`, which takes every source at its DC value, so a trim bit driven by a PWL edge at 5 us stood at 0 V and the loop ran at code 0000 (tt: 62.5 degrees at 300 uA against 64.8 degrees at code 1000). The loop, output-capacitor, weak-load and supply-rejection benches and the model's loop run hold the code at its level from the start, like their enables, with `.param code` for hand runs at other codes.

**The switches made a pole with erramp's input.** With CFF on the code 1000 tap and 1 um switches, the loop at ss_cold lost 3.2 degrees at 300 uA and 4.9 degrees at 1 mA, and 8.4 degrees at code 0000. erramp's input reads about 3.9 pF at 1 kHz with its Miller part, and the tree's four switches in series (85 kohm at ss, -20 C), plus the fine string between CFF's tap and the selected one, sat between CFF and that input. Widening the switches to 4 um cut the loss at code 1000 to 1.3 degrees but left 5.3 degrees at code 0000. CFF now sits on fb past the switches, so the switches only add to the string's 600 kohm behind CFF, and the PMOS went back to 2 um: 0.1 degrees at code 1000 and 1 degree at code 0000 (runs/trim_cost.md).

**The switches' gate leakage flows into the taps.** At ff, 85 C, a thin-oxide switch passes about 8 pA per um of gate between gate and channel, and it all reaches the string. With 4 um PMOS the accuracy bench read VOUT 0.50 mV higher than before the trim at ff_hot; with 2 um it is 0.11 mV, 0.07 mV of it leakage (runs/trim_cost.md).

**The simulator's shunt biases VOUT.** signoff's runs carry `rshunt=1e11`, 100 Gohm from every node to ground. The divider's nodes near 0.6 V each leak 6 pA through it, which reads as a change of ratio: with the trim's extra nodes VOUT read 0.47 mV higher than before at tt, of which 0.03 mV is the circuit. The rows keep the shunt, which sets VOUT about 0.8 mV high in every bench, and the trim's cost is taken with it raised to 1e15.

**pgcomp stopped at code 1111.** One nominal run at tt, code 1111, stopped with "timestep too small" at the moment pgcomp switched, while codes 0000, 0001, 0111 and 1110 ran. A truncation tolerance of 5 in the pgcomp bench runs every code to the end with the same thresholds to 3 uV.

## Benches

**Co-simulated runs stopped at vddc#branch.** After erramp's enables changed, the wake run at tt stopped with "timestep too small" at 265.005 us, as EN and CLK rose together (a hand run of `signoff sim`), and the overload run at ss_cold at 115.255 us, on a CLK falling edge where no other node moved (clean-clone CI at commit dcbaa9e). A rerun of each deck stopped at the same point, and both named the branch current of the ideal VDDC source that drove the pin. Both decks ran through with that source 1 ohm away from the pin. The wake deck also ran through with its EN edge 100 ns later, and the overload deck with 4 ns clock edges, with 0.1 ns bridge delays or with an abstol of 10 pA, so these stops come from where the time steps happen to fall, not from the circuit. Every bench that co-simulates the sequencer now feeds VDDC through 1 ohm, the order of its route's resistance.

**The model bench read its own wake-up table as garbled.** In the clean-clone CI at commit 8616724 the transistor wake-up of the model bench at ff_hot ran to PGOOD, but three successive points at 16.255 us, where ngspice cut its step below a femtosecond at a clock edge, were printed with one time, and the table reader refused a scale that does not rise. The reader now keeps the last of a run of equal times and still refuses a time that falls back.

**The model's loop run gave 2.8 kHz at 1 uA where the loop bench gave 1.2 kHz.** The first cut of `model/loop.sp` took its operating points from a 100 us `optran`, which is as long as the load step needs at 1 mA. ngspice keeps the state at the end of that transient as the operating point, and at 1 uA the output capacitor was still being charged by about as much current again as the load, so the pass device sat at twice its current. The unity-gain frequency at 1 uA was 2.78 kHz after 100 us, 1.41 kHz after 300 us, 1.31 kHz after 500 us and 1.295 kHz after 1 ms and 2 ms (hand runs at tt). The deck now ramps for 1 ms with a 2 us step, which gives the 2 ms figures at tt, ss_cold and ff_hot (1.295, 1.466 and 1.031 kHz) in a third of the time. A 30 us transient was worse still, because it left VOUT at 1.05 V with erramp at its rail and gave 475 Hz at 1 mA.

**The highest PGOOD after a fall read 9% of VDDC on the old cell.** The first sample after the 10% crossing was still on the falling edge. The measurement now starts where that edge ends.

**Whole-circuit runs stopped with "timestep too small" once the core was extracted.** The extracted erramp and sdbuf_fb add a few hundred small capacitors, and the wake, accuracy and overload runs then failed at one corner or another. A 100 Gohm shunt on every node (`rshunt=1e11`) runs them all. It draws 36 pA per node at 3.6 V from whatever drives that node, so it can only add to the supply currents that the rows read, and in shutdown it adds a few nA at most against the 0.5 uA limit.

**The wake bench took 236 s at tt.** A kit buffer on CLK switched at every clock edge and took four fifths of the run. CLK then entered the sequencer model directly with its 5 fF pin load, which has gone since (below), and the 330 us wake run took about 63 s at each corner.

**The accuracy run spent most of its points on flat stretches.** With a 100 ns step ceiling, 5,300 of its points were spread over 500 us, about 4,000 of them after VOUT had settled. The deck now lets the step grow to 1 us. At tt the figures are unchanged to five digits (mismatch samples 1 to 3 included) and each run takes about a third of its former time. The same ceiling in the current-limit deck kept the limit within 1 uA, but moved the overload current read 15 us to 25 us after the 40 ohm step by 1% at ss_cold (15.92 mA to 15.77 mA), because that window is still in the transient. That deck keeps its 100 ns step.

**A co-simulated run spent about 54 time points on every clock period.** With CLK from a 5 ns pulse source, the first 60 us of the VIN-dip run took 6,997 accepted points against the 1,200 that its 50 ns step ceiling asks (hand run at tt, `rusage`). After each corner of the pulse ngspice restarts its step at a tenth of the last one and doubles it from there, and the 5 fF pin load on CLK, whose charge sets the truncation error at each corner of the edge, held the restart to a few picoseconds. A small deck with only the clock, the bridges and the Icarus model showed the split: 54 points a period with the pulse source and the pin load, 31 without the load, and 13 for a behavioural source with the same 5 ns edges and no load. An earlier trial of a behavioural clock had kept the pin load and was slower than the pulse (over 570 s against 351 s for the VIN-dip run), and a triangle clock with 250 ns edges stopped the wake run with "timestep too small" at vddc#branch at 97 us. CLK now comes from a behavioural trapezoid with 5 ns edges through its 1 kohm, and the pin load is gone, since on a 5 ps time constant it moved no figure. The same 60 us then took 1,870 points and 37 s against 88 s. Without breakpoints the sequencer sees each edge at the first time point past half of VDDC, up to one step ceiling late, and the figures moved by about as much: the VIN-dip PGOOD delay at ss_cold went from -1.504 us to -1.477 us, the overload delay at tt from 2.628 us to 2.666 us, and EN to PGOOD in the wake run at tt from 82.503 us to 82.512 us (`signoff sim` of each bench at the three corners, against the clean-clone CI at commit 2fc36a5). The power-up run keeps a 100 ns ceiling throughout so that no clock phase falls between two points, where it had let the step grow to 1 us without VDDC. The finer steps read the least gate drive of the enables 76 mV lower at ff_hot (0.918 V against 0.994 V, as VIN falls without VDDC), a dip that the 1 us steps had stepped over, so `powerup_enables_low` now holds by 18 mV at ff_hot. No run stopped with "time reversal", because the clock still reaches Icarus through the bridge from an analog node.

**The load-step run co-simulated the sequencer for 430 us, though no row on it judges the sequencer.** It took 468 s at tt on one core, most of it on the clock. The step bench now drives the analog top through the level shifters at the sequencer's enable times, as the current-limit bench does, and the row on PGOOD during the step takes the gated pg_raw that the sequencer samples, because PGOOD can fall only after the sequencer has sampled it low. The run takes 45 s at tt, and the figures moved by under 0.002 mV at the three corners (undershoot 6.3805 mV against 6.3838 mV at tt, 7.3850 mV against 7.3853 mV at ff_hot, drift 0.0616 mV against 0.0623 mV at tt), and the gated pg_raw stays at VDDC (`signoff sim signoff/carrierrail.toml step`, against the clean-clone CI at commit 2fc36a5).

**The supply-rejection run spent 230 s on its operating point.** Its 2 ms transient had a 250 ns step ceiling. At 1 mA the output settles well within 200 us, so it now takes 200 us with a 2 us ceiling, as the loop bench does at its heavier loads. The rejection at 100 kHz is unchanged to 0.001 dB at the three corners, and the bench takes 33 s for all three.

**The loop bench combined two copies of the loop.** The voltage injection and the current injection each had their own copy, which is exact on nominal devices but not under mismatch, where each copy draws its own devices and sits at its own operating point. One copy now takes both injections in two AC runs, with only `alter` between them. A first form changed the load with `alterparam` and `reset`, after which ngspice took a plain Newton operating point: at 1 mA it failed over to a transient operating point that returned every node at 0 V, and the margin read 101 degrees at 280 kHz against 76.2 degrees at 107 kHz. The load is now a source altered between runs, and every operating point comes from `optran` with the supplies ramped. ngspice uses the end of that transient as the operating point without refining it, so it must be settled: 200 us left the 1 uA point charging (84.7 degrees at 1.57 kHz against 84.1 degrees at 1.20 kHz) but gave the 2 ms figures to 0.01 degree from 10 uA up. A 2 us step gave the figures of a 250 ns step. At tt the one-copy bench gives the two-copy figures to 0.01 degree at every load and takes 56 s against about 370 s (hand runs at commit ea707c2 against 39b0374). Its enables now sit at the levels lshv gives them, en_bias and en_loop at VDDC instead of VIN.

**The power-up run at ss_cold stopped as lshv let go of en_bias_p.** After erramp's bias changed, the power-up run at ss_cold stopped with "timestep too small" at 284.2 us, 34 us after VDDC was lost, as en_bias_p fell through 1.3 V (clean-clone CI at commit 3fb5fd6). A hand run with the step ceiling at 0.5 us stopped at the same point, 284.18 us, so the stop was tied to that edge and not to where the steps fell. The latch's cascode nodes r and r_b carried no wire load. Each now has 1 fF for its route, and the power-up run passes at tt, ss_cold and ff_hot with every power-up row met (`signoff sim signoff/carrierrail.toml powerup` after the change, and the clean-clone CI at commit 2fc36a5). Why the stop needed that load was not found.

**A digital clock stopped co-simulated runs with "time reversal".** CLK was tried as an XSPICE digital node from a d_osc source with a DC control, straight into the d_cosim instance, with no bridge or pin load (commit a69f1ed). The wake run at tt then took 126 s against 455 s and every figure held (`signoff sim signoff/carrierrail.toml wake --corner tt`, at a69f1ed against ddafc12). The wake, step and shutdown runs and the model bench also ran at ss_cold and ff_hot, but the power-up runs at all three corners, the VIN-dip run at tt and the overload run at ss_cold stopped with "time reversal" in the Icarus shim (`signoff sim` at a69f1ed). Every stop fell on a clock edge at which a sequencer output changed, for example 68.0035 us in the power-up run, two edges after EN. The likely cause is that XSPICE hands the events up to the projected end of an analog step to the models before it solves that step. Without the analog clock the step across an edge is long, and when the output's edge makes ngspice reject it, the analog time falls back behind the time Icarus has already reached, which Icarus cannot undo. With the pulse clock that step is a few picoseconds long. The benches are back on the 5 ns pulse clock.

**The shutdown bench without the sequencer read lower gate stress.** Driven through the level shifters with the enables at the sequencer's times (the current-limit pattern), the run took 35 s instead of 250 s to 280 s and the shutdown current held within 0.01 nA. The gate stress at ss_cold read 1.8448 V against 1.8546 V. That figure is the peak of a spike under 100 ps long in lshv (XM28) at the enable edge, and the co-simulated run samples it finely because the clock's breakpoints fall on the same edge. With PWL corners every 20 ps across each enable edge it read 1.8547 V, but the peak to the physical source at ff_hot (ibias XM13, 68 ns after the edge) stayed 2.4 mV low (3.1325 V against 3.1349 V) with every step placement tried. There en_bias_p rose slightly faster in the plain run (3.135 V against 3.076 V at 45 ns after the edge), and the co-simulated run took 214 points over those 200 ns against 966, so which run is nearer the truth is open. The shutdown bench therefore still co-simulates the sequencer.

**CI took 1966 s against its 30 minutes.** In that clean-clone run, the spec took 1420 s and the faults 500 s. signoff started the benches in the order of their first rows, so the three 340 s power-up runs began only after 1046 s and ran on three cores at the end; and the fault on the model's current limit re-ran the whole model bench at all three corners on the two jobs that signoff gives a fault run, 499 s. The rows of the power-up, overload and vindip benches now come first among the project's rows, the model's wake-up runs end once PGOOD has risen, and the model fault is aimed at `model_ground_current`, which runs at tt alone.

**The double-injection bench read a loop gain of -1 over decades.** Its ten copies shared one nbias line and one VREF resistor, which coupled them. Every copy now has its own bias cell and resistor, and each load is a separate operating point with two copies.

**An ideal load current pulled VOUT below 0 V** before the loop started, which left some operating points with no solution. Every load folds back below 50 mV.

**Intermittent "timestep too small" at node vref** in about one mismatch sample in thirty (pgcomp and accuracy benches), at the moment pgcomp's trigger flipped and switched its input tap. Gear order, tolerances and step limits only moved which samples failed. The tap node's wire load went from 3 fF to 20 fF, which is closer to the route from the divider, and every sample that CI runs (30 at tt) has run since. The stops were not gone, though: with 60 samples at each corner, 6 of 180 runs stopped at pg_raw's edge on the circuit before the LV gate-stress fix and 6 of 180 after it, the simulator naming a trim line (`signoff sim signoff/carrierrail.toml pgcomp --samples 60` at both circuits). Driving the trim lines through sg13g2_buf_1 moved which samples stopped and was not kept. The trim bench at ss_cold also stopped with "timestep too small" at node vref in sample 20 of 30, 17 us into the VIN ramp, where nothing moves, and runs through with a 50 ns print step in place of 100 ns (runs/trim_corners.md). CI runs that bench at tt, where every sample runs, so the print step was not changed.

**ea_out's rail departure read 78 us early at ss_cold.** With the shunt, ea_out touches its high rail at en_loop, dips to 1.39 V for about 4 us before VOUT starts to rise, and only then returns to its rail for the ramp (wake run at ss_cold, commit 16dff8b). The measurement took the first fall through 90% of the rail after EN, which was that dip, and read -78 us, which would also have hidden an amplifier stuck high at the end of the ramp. It now takes the fall after the last rise to the rail before VOUT reaches 1.14 V, and reads -13.2 us on the same run.

**Light-load readings taken before VOUT had settled.** With the shunt the DC loop gain at light load is lower and the output capacitor charges for longer after a wake-up. At 400 us VOUT at 1 uA still sat 0.08 mV under its final value at tt, and it is within 0.01 mV only from about 800 us (a hand run at 1 uA to 1.5 ms at the three corners). The accuracy bench now steps the load at 900 us and reads 1 uA over 880 us to 900 us, the load step comes at 900 us and the run ends 100 us after it, the ground-current run reads 1000 us to 1100 us, and the model's regulation run steps at 900 us. The drift before the step reads 0.041 mV at tt against the row's 0.1 mV. The loop bench gives its 10 uA operating point 1 ms of transient, because 200 us left the unity-gain frequency there 2% high at ss_cold, while 100 uA and up gave the same figures after 200 us and after 1 ms. The regulation run (`benches/loadline.sp`) takes each light reading 370 us or more after its last change, and the row `load_line_settled` holds the drift before each to 0.05 mV.

**The drawn divider made CI too slow.** With the trim in and the divider extracted, the spec phase took 1595 s on 8 cores and summed 11,654 s of run time, against 794 s and 6,519 s before, so CI would have passed its 30 minutes. The extracted divider carries 1,223 coupling capacitors and, with the PMOS switches as two fingers, 98 transistors, and one loop run at 100 uA went from 8.8 s with the old divider to 13.9 s. The pgcomp bench had gone from 9 s to 28 s a run. The switches' PMOS became one 1 um finger (30 fewer devices, and no margin lost with CFF on fb), pgcomp's step ceiling went from 1 us to 5 us (the same thresholds to 6 uV), and the trim runs at tt read each light level 280 us after its last change instead of 380 us (within 0.02 mV over 60 runs). The model bench at ss_cold and ff_hot had started last, because its rows came last, and set a tail of 250 s; its rows now come first. The short-unit fault, a listed miss, now aims at the iq bench's single run rather than the model bench.

## Layout

**"Can't place a cell on an exact copy of itself."** The kit's generator reuses one cell for identical parameters, so two identical units cannot be generated at the same spot. Both scripts generate each unit at a parking place of its own and then move it into position.

**M1.d, Metal1 under 0.09 um2.** The contacts on 0.3 um fingers leave 0.063 um2 of Metal1 and unconnected gate pads 0.0896 um2. The sdbuf_fb script gives narrow fingers two contact columns and lengthens every gate pad to 0.64 um; the erramp script widens the contact pads sideways, because widening them upward hit the gate pad (M1.b).

**M1.e beside wide rails.** A rail flush with a guard ring made that ring edge wide metal, 0.21 um from a long gate pad. The rails now sit 0.25 um clear of the rings, tied to them by straps at the ring vias.

**TGO.f around a lone guard-ring side.** Magic's thick-oxide layer there came out 0.84 um wide against 0.86 um. The erramp script puts a thick-oxide mask hint over each ring. It reaches the GDS, which signoff checks, but Magic does not keep it in the .mag.

**The input pair's dummies** are tied to tail, not VIN, because a VIN-tied p+ inside the tail well would be forward-biased.

**ea_out coupled to det across sdbuf_fb's channel.** With MDS at 40 fingers the extracted ea_out in sdbuf_fb carried 122 fF, 40 fF of it to det, because every MDS finger's gate stub ran beside its drain stub across the whole channel to tracks far above the row. det is a high-impedance node that moves against ea_out, so that coupling acts with a Miller gain, and the nominal margin at ff_hot fell from 65.9 to 61.6 degrees. The script now gives the nets with the most terminals the tracks nearest their cells, which brought ea_out to 72 fF and the margin to 64.7 degrees.

**A failed layout script left the old GDS in place.** A Tcl error stopped the sdbuf_fb script before it wrote anything, Magic still exited with 0, and the GDS of the previous run passed `make` and sign-off. The Makefile now deletes a block's GDS before its script runs, so a script that writes nothing fails the build.

**rhigh without its implants.** Magic writes rhigh without nSD and EXTBlock, and without them the divider passes DRC but fails LVS. `layout/rhigh_implants.py` adds both over every rhigh body after Magic has written the GDS.

**A 58 um MIM.** Magic's MIM generator stops at 30 um a side unless told otherwise, though the kit allows 5625 um2 for one MIM. The divider script passes the larger limits and puts CFF over the resistor row, centred on the fine string.

**A misconnected layout fault.** The first form of the swapped-bits fault renamed the level's nets in the layout script, which also cut one gate off its control line, so LVS of the patched divider failed. The fault now swaps only the two port labels, and the patched schematic and layout match each other.
