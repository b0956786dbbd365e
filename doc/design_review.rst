Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who had only the requirements and the plan. They worked concrete cases by hand
and reported faults that they could show. A second reading of the plan and the
specification added cases C1 to C3, a review of the first cut D1 to D6, and a
review of the drawn core E1 to E7 with the plan of the output trim F1 to F4,
and a review of the loop's inner boost path G1 to G5, then H1 and I1. The table
keeps each case, its severity, the fix and the test or run that covers it. "Open" means the fix is not
complete yet. A row that is not met stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the boost fed only into erramp's tail, the tail asks more current
       than the fold sinks take at 1 mA and through the current-limited ramp.
       ea_out sticks high and VOUT passes 1.30 V at ff_hot.
     - serious
     - Every current of erramp follows its bias diode, from which sdbuf_fb
       draws a copy of the driver current (three eighths of it, capped near
       20 uA). In the symmetrical amplifier that was built, the mirrors carry
       whatever the tail carries, so nothing can starve.
     - wake (``wake_peak``, ``ea_leaves_rail``), accuracy at 1 mA, loop at
       300 uA and 1 mA
   * - R2
     - EN falls while PGOOD is high. A re-wake 30 us later starts with PGOOD
       already high and reads a wake time of zero.
     - serious
     - EN low clears the enables, PGOOD and the hold count at once; the count
       runs only while en_loop is high.
     - wake bench re-wake (its measurement fails if PGOOD is high when EN
       rises); sequencer bench re-wake and EN-toggle cases
   * - R3
     - pgcomp's LV tail biased from nbias carries 4 uA to 20 uA, and ground
       current passes 6 uA.
     - serious
     - ibias sources pgcomp's bias as a current (an HV PMOS from pbias) into
       pgcomp's own LV diode.
     - iq (``ground_current``, pgcomp's current printed apart)
   * - R4
     - With 50 dB and a capped boost, erramp's pole sits near the crossover at
       1 mA (phase margin near 25 degrees); at 40 dB line regulation costs up
       to 36 mV.
     - moderate
     - Gain near 45 dB set by the output sink's length, a cascoded PMOS mirror
       on the VIN side, and a 3 pF feed-forward capacitor across the upper
       half of the divider.
     - loop (``phase_margin`` at five loads), accuracy at 1.8 V and 3.6 V;
       open at the corners
   * - R5
     - With VDDC absent the level shifter is an unset latch: both enables can
       come up with VIN and start the regulator unsequenced.
     - moderate
     - lshv holds its output low while VDDC is below about 0.6 V, through a
       VDDC-gated HV NMOS against a pull-up of a few nA.
     - powerup (``powerup_enables_low``, ``powerup_vout_off``,
       ``powerup_vin_current``, ``powerup_wake_time``,
       ``powerup_regulates``) at every corner; the hold pull-up lost a diode
       so the enables also fall after VDDC is lost at ss_cold
   * - R6
     - At VIN 3.6 V several gates see up to 3.6 V, above the 3.3 V maximum of
       the HV devices.
     - moderate
     - Qualified lengths (HV NMOS 0.6 um, HV PMOS 0.5 um) wherever the
       gate-source voltage can pass 1.65 V. PMOS switches in ibias, erramp
       and passdev take a PMOS-side enable clamped near VIN minus four
       diodes, NMOS switches the VDDC-level enables and erramp's ea_out
       pull-down the VDDC-level disable, MOS capacitors are MIM. lshv has no
       full-swing output. Off devices still hold VIN from gate to drain,
       which only a cascode in every branch would clear, and MP cannot be
       cascoded at its area.
     - wake and shutdown (``gate_source_wake``, ``gate_source_shutdown``,
       to the physical source, at every corner); ``gate_stress_wake`` and
       ``gate_stress_shutdown``, which count the drain too, stay out of
       reach
   * - R7
     - After a wake-up at 1 uA an overshoot drains through about 1.8 uA, so
       the step bench starts from a saturated loop or runs milliseconds.
     - moderate
     - sdbuf_fb sinks about 20 uA from VOUT while its driver current is below
       about 2 nA, which happens only at erramp's low rail.
     - step (``step_settled``: under 0.1 mV of drift in the 100 us before the
       step), iq (sink current printed)
   * - R8
     - MP's off current at ff_hot is up to 220 pA/um, so 800 um of MP leaks up
       to 0.18 uA.
     - moderate
     - Shutdown budget of 0.28 uA in all against 0.5 uA.
     - shutdown (``shutdown_current`` at every corner)
   * - C1
     - No bench looks at the power-good thresholds, so swapped taps or a
       comparator that cannot fall pass sign-off.
     - serious
     - A pgcomp bench ramps VOUT slowly up and down, with rows on both
       thresholds at every corner and over 30 mismatch samples.
     - pgcomp (``pg_rise``, ``pg_fall``, ``pg_rise_mismatch``,
       ``pg_fall_mismatch``)
   * - C2
     - In shutdown pgcomp is unbiased while VOUT decays slowly, and its output
       drives the live VDDC logic with no isolation.
     - moderate
     - pg_raw enters VDDC through a kit AND gate enabled by en_bias, kept at
       transistor level in every whole-circuit bench. pgcomp also forces its
       output low when its bias current is absent.
     - shutdown (VDDC current printed after EN falls, with VOUT still near
       1.2 V)
   * - C3
     - If the SoC stops CLK as it lowers EN, the enables never fall and the
       regulator keeps running.
     - serious
     - EN low clears the sequencer asynchronously, with release through the
       two-flop EN synchroniser. CLK must run during wake-up and whenever
       PGOOD is relied on.
     - sequencer bench (EN falling with CLK stopped)
   * - D1
     - The current limit hung on three 0.3 um devices and on the reference's
       own spread. Into a 10 ohm short it ran from 8.6 mA to 26.5 mA over 30
       samples at tt, and 8.1 mA nominal at ss_cold.
     - serious
     - The limit diode MLD is one unit finger of the array that MT, MTB and
       MSK repeat, at 1.2 um against DIBL. MPC and MPC2 are 40 um2 units, MN1
       36 um2, and the beta multiplier's devices 36 um2 each. MT has 110
       unit fingers, which centres the settled limit between 8 mA and 20 mA.
     - climit (``current_limit`` at every corner, ``current_limit_mismatch``
       over 30 samples at tt)
   * - D2
     - At VIN 3.6 V about ten HV gates hold 3.6 V against the kit's 3.3 V,
       among them MD and MDS while ea_out sits at 3.55 V.
     - serious
     - ea_out is clamped a PMOS threshold above ncas (MCL) and the sink
       detector a PMOS threshold above vlim. The enables are reworked as in
       R6.
     - the largest gate-source voltage of the wake and shutdown runs
       (``gate_source_wake``, ``gate_source_shutdown``)
   * - D3
     - VIN falls to 0.6 V with EN high. pgcomp's bias-loss node charges by
       leakage only, and PGOOD stays high for 78 us to 143 us after VOUT
       passes 1.08 V.
     - serious
     - A designed pull-up of 9 nA to 12 nA on the bias-loss node.
     - vindip (``vindip_pgood_delay``, ``vindip_pgood_low``) at every corner
   * - D4
     - pgcomp reads good below about 0.6 V of VOUT, where its input pair has
       no headroom, so PGOOD can rise again in a slow overload.
     - moderate
     - MVS starves the second stage below about 0.85 V of VOUT, so pg_raw is
       held low there.
     - overload (``overload_pgood_delay``, ``overload_pgood_low``) at every
       corner
   * - D5
     - The wake bench stopped with "timestep too small" after EN fell at
       ss, 85 C, 1.8 V and at ss, -20 C, 3.6 V.
     - moderate
     - The crossings are kept in ``crossings/carrierrail.toml`` and run by
       ``make crossings``; each failure is mended or listed.
     - the crossing runs under ``runs/``
   * - D6
     - The feed-forward capacitor makes the PGOOD taps follow a fast dip one
       to one, so about 50 mV of fast undershoot would drop PGOOD.
     - moderate
     - None; the budget is restated. The undershoot is under 7 mV.
     - step (``pgood_held``) on the extracted core
   * - E1
     - Over 30 mismatch samples the loop gain is negative at DC at 100 uA or
       300 uA in several samples at tt and ff_hot, and low in others. erramp's
       boost closes a second loop through the tail and the fb side's mirror
       M4, M5.
     - serious
     - MPT six units on an 85 nA base bias and MB a long 0.3 um device, so MB
       supplies a tenth of the tail at 100 uA (design notes, regulation loop).
     - Out of reach after three resizings of the boost, and closed by the
       shunt MS of case G1. The fault ``erramp_m10_one_unit`` guards the
       changed bias through ``gate_source_shutdown``
   * - E2
     - The loop bench's two copies draw their mismatch apart, so the combined
       loop gain is not the loop's under mismatch.
     - moderate
     - One copy, the voltage and current injections in two AC runs in turn,
       the load changed by ``alter``.
     - loop, loop_weak and loop_cap themselves; the corner comparison in
       ``runs/loop_mismatch.md``
   * - E3
     - On the drawn core, erramp's enable devices still take the full-swing
       en_loop_h, 3.71 V at ff_hot. Off devices hold VIN from gate to drain
       in shutdown by construction (MD, MB, the bias mirrors, MP).
     - serious
     - erramp on en_loop_p and the VDDC-level en_loop_b, as in R6. The rows
       on the kit's rule take the physical source, and the rows that count
       the drain stay as measured.
     - wake and shutdown (``gate_source_wake``, ``gate_source_shutdown``;
       ``gate_stress_wake``, ``gate_stress_shutdown`` out of reach)
   * - E4
     - CI takes 2185 s to 2666 s on this kind of machine, over its 30 minutes.
     - serious
     - The loop benches on one copy with a 2 us ``optran`` step, the accuracy
       runs with a 1 us step ceiling once settled, the load step through the
       level shifters, and CLK in the co-simulated benches from a behavioural
       source with no breakpoints and no pin load. A digital sequencer clock
       was tried and stopped co-simulated runs with "time reversal" in Icarus.
     - The clean-clone CI at commit b1b9984, 1262 s, and its bench time
       table in the README
   * - E5
     - The model's unity-gain frequencies are constants in its source.
     - moderate
     - The model bench takes them from a short AC block run at its corner.
     - model (``ugf_light_khz``, ``ugf_heavy_khz``; ``model_agreement``)
   * - E6
     - MR, the replica of a pass unit, is drawn in sdbuf_fb, apart from the
       pass array it must match.
     - moderate
     - MR moves into passdev as one unit of the pass array.
     - Open. passdev is not drawn yet, and MR moves with its layout.
   * - E7
     - The crossing record came before the last circuit change and claimed
       that the three corners bound every row.
     - moderate
     - The crossings are run again on the final circuit, with each row's
       worst crossing. The three corners do not bound the phase-margin rows
       (least at ff_slow_passives), VOUT, the wake peak or the gate-source
       rows (largest at ss_cold_3v6), and every met row still holds there.
     - ``make crossings`` at commit d580490, in ``runs/crossings.md``
   * - F1
     - Trimming at the divider's VSS end moves both PGOOD thresholds with the
       code, from 1.104 V at code 0000 to 1.165 V at code 1111 rising, so the
       power-good rows fail three codes away from 1000.
     - serious
     - Only erramp's fb tap moves: 16 taps of a fine string between pg_hi and
       n17, one selected into fb by a tree of transmission gates that carry no
       DC current. pg_hi and pg_lo stay at 19/36 and 20/36. With VDDC lost
       every gate is low, every PMOS is on and fb still reaches the string.
     - ``pg_rise_trim_ends`` and ``pg_fall_trim_ends`` (the pgcomp bench at
       codes 0000 and 1111, every corner); ``trim_monotonic``; a hand run of
       the power-up bench with fb saved, where fb stays within 2 mV of the
       code 1000 tap after VDDC is lost (``runs/trim_vddc_loss.md``)
   * - F2
     - At a 3.6 mV step the range above code 1000 is 25.2 mV, short of the
       30 mV that the low tail of the untrimmed spread needs.
     - moderate
     - The fine pieces are graded so that VOUT steps 4.85 mV a code and is
       linear in the code.
     - ``trim_step_min``, ``trim_step_max``, ``trim_range_up`` and
       ``trim_range_down`` (the trimsweep bench, every corner); the fault
       ``divider_trim_bits_swapped`` on ``trim_monotonic``
   * - F3
     - One trim leaves about 8 mV across both loads and both supplies, over
       the 6 mV first aimed at.
     - moderate
     - The trim search aims at the middle of its four verification points,
       and the row holds 1.191 V to 1.209 V.
     - ``trimmed_vout_low`` and ``trimmed_vout_high`` over 30 samples at tt
       (the trim bench)
   * - F4
     - Stepping 16 codes in one transient a sample costs 50 to 72
       CPU-minutes for 30 samples.
     - moderate
     - The trim bench reads the four points at code 1000, computes the code
       in Python from the nominal step and verifies it, two runs a sample;
       the 16-code sweep runs once a corner on the nominal devices.
     - The trim bench's run time in the README's table of CI runs; the code
       computation's tests in ``tests/test_trim.py``
   * - G1
     - Over 30 samples on the extracted core the return ratio is negative at
       DC in 1 sample at ff_hot, 2 at tt and 3 at ss_cold. MB follows ea_out
       and feeds erramp's tail, and the mirrors' mismatch sets the sign of
       that inner loop.
     - serious
     - MS, a diode-connected copy of MD on ea_out at a tenth of MB, outweighs
       the mismatch of the 30 samples at each corner. With MS at half its size
       every sample keeps 45 degrees or more at every corner and load.
     - ``phase_margin_mismatch_tt_100ua`` to ``_ff_hot_300ua`` over 30
       samples each; the hand runs at every load and with MS halved in
       ``runs/loop_mismatch.md`` and ``runs/shunt_half_size.md``; the faults
       ``sdbuf_fb_ms_long`` on ``phase_margin_nominal`` and
       ``sdbuf_fb_short_boost`` on ``phase_margin_mismatch_ff_hot_100ua``
   * - G2
     - With MS at a quarter of MB, VOUT spans 13.6 mV over both loads and both
       supplies at tt, more than a trim can centre.
     - serious
     - MS is the smallest that meets G1's rule, a tenth of MB, and load and
       line regulation together stay within 10 mV.
     - ``load_line_span`` at the three corners (``benches/loadline.sp``)
   * - G3
     - With MS the light-load state settles more slowly. The step bench's
       drift row missed, and the accuracy bench read 1 uA before VOUT had
       settled.
     - serious
     - Every bench that reads a light-load level settles for 800 us or more,
       and the step run goes 100 us past the edge. No row was eased.
     - ``step_settled``, ``load_line_settled``; the accuracy, iq, step and
       model benches (design notes, benches)
   * - G4
     - The accuracy budget entered erramp's offset below its own three sigma
       and totals 39.2 mV against 36 mV with a quarter-size MS.
     - moderate
     - The budget is restated with the offset at the 6 mV sigma of
       ``vout_sigma`` and load and line at 10 mV. The mirrors grew to twelve
       fingers, and sigma is now 4.6 mV.
     - ``vout_sigma``, ``vout_mismatch``, ``load_line_span``
   * - G5
     - erramp must source MS's current, so the inner gain gains a positive
       term from the boost's share of the tail, largest at 1 mA. The first
       rule was checked at 100 uA and 300 uA only.
     - moderate
     - The rule holds at every load up to 1 mA.
     - The hand run with MS halved includes 1 uA, 10 uA and 1 mA
       (``runs/shunt_half_size.md``)
   * - H1
     - As en_bias rises, the start-up injection pulls pbias near 0 V, and
       pgcomp's LV bias diode takes 2.57 V against the kit's 1.5 V.
     - serious
     - M14 narrowed so that VDDC caps the injection; divider trim lines
       shielded.
     - ``lv_gate_stress_wake``, ``lv_gate_stress_shutdown``
   * - I1
     - Documents claimed MS kept the boost loop negative in every draw and
       gates within 3.3 V of their source at any VIN ramp, and gave no
       wake-up cost of a larger capacitor.
     - moderate
     - Restated to the runs.
     - ``runs/loop_mismatch.md``, ``runs/wake_ramp_and_capacitor.md``
