# carrierrail

carrierrail is a 1.2 V, 1 mA low-dropout regulator hard macro on IHP SG13G2 for the always-on domain of a low-power radio SoC. It runs from VIN of 1.8 V to 3.6 V, draws about 2.8 uA of ground current at light load (tt, 3.3 V), shuts down to leakage, and is woken by EN through a clocked sequencer that asserts PGOOD once the output has held good for 32 clock cycles.

Its pass gate is driven by a strong-drive buffer. A replica of one pass-device unit (MR) is diode-connected on the pass gate and carries the driver current, so the gate impedance is set by the replica and the gate pole rises with the load current while it costs nothing at light load. A copy of the driver current is drawn from the error amplifier's bias, so the amplifier's pole follows the load too. That copy closes an inner loop through the amplifier's bias, whose sign mismatch can set, so a diode-connected copy of the driver (MS) shunts the amplifier's output. MS keeps every loop gain positive at DC, with at least 45 degrees at 100 uA and 300 uA, in the 30 fixed-seed samples at each corner. Other draws can fall below 45 degrees, and at ss, -20 C, 3.6 V and 300 uA a draw was seen whose loop gain is negative at DC (runs/loop_mismatch.md).

```
 VIN ──┬──────────────┬──────────────────┬─────────────────────────┐
       │              │                  │                         │
   ┌───┴──┐  nbias ┌──┴─────┐ ea_out ┌───┴──────┐  pgate  ┌────────┴┐
   │ibias ├───────►│ erramp ├───────►│ sdbuf_fb ├────────►│ passdev ├──┬── VOUT ── 470 nF + 0.1 ohm
   └───┬──┘        └─▲───▲──┘◄─boost─└──────────┘         └─────────┘  │
       │   VREF ─────┘   └──── fb ◄── divider (rhigh, 5 pF, trim) ◄────┤
       │                              pg_hi, pg_lo │                    │
       │    ibias_pg                       ┌───────▼───┐  (powered from VOUT)
       └──────────────────────────────────►│  pgcomp   ├── pg_raw ──┐
                                           └───────────┘            │
 VDDC: EN, RST_N, CLK ──► wake_seq (SystemVerilog) ◄── and2 (en_bias) ◄┘
       TRIM[3:0] ─────────► │ en_bias, en_loop          └──► PGOOD
                            ├──► held trim code ──► divider's tap switches
                            └──► lshv ×2 ──► en_bias_p, en_loop_p (VIN side), en_loop_b
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | supply | 1.8 V to 3.6 V | input rail, source of the pass device |
| VOUT | output | 1.2 V | regulated output; needs 470 nF with about 0.1 ohm ESR outside |
| VSS | ground | | common ground |
| VDDC | supply | 1.2 V ±10% | control domain: sequencer and level-shifter inputs |
| VREF | input | 0.6 V | reference through 10 kohm; only gates load it |
| EN | input | VDDC | enable, asynchronous to CLK; low clears the sequencer at once, even with CLK stopped |
| RST_N | input | VDDC | control-domain reset, active low, asynchronous |
| CLK | input | VDDC | 2 MHz; it must run during wake-up and whenever PGOOD is relied on |
| PGOOD | output | VDDC | power good, registered |
| TRIM[3:0] | input | VDDC | output trim code, static from the SoC's fuses; 1000 gives the untrimmed divider ratio |

After EN rises, en_bias follows two clock edges later, en_loop 32 cycles after that, and PGOOD once the comparator has held high for 32 consecutive cycles. The comparator rises at 1.14 V and falls at 1.08 V. PGOOD falls three clock edges after the comparator does, and at once when EN falls. VIN may come up before VDDC: the level shifters hold both enables low while VDDC is below about 0.6 V.

The sequencer samples TRIM on the clock edge where en_bias rises and holds that code until the next wake-up, so a change of TRIM while enabled, or while EN is low, takes effect only when EN next rises. RST_N sets the held code to 1000.

## Results

The table is signoff's own (spec/table.md) from the run named below, copied by `python3 doc/results.py`. Rows hold at the three corners of the specification: tt (3.3 V, 27 C), ss_cold (1.8 V, -20 C, slow passives) and ff_hot (3.6 V, 85 C, fast passives). Mismatch rows take 30 fixed-seed samples at tt, and the loop's margin over mismatch at each of the three corners. The worst value over the corners is given, with where it occurred. erramp, sdbuf_fb and the divider are simulated from their extracted layouts (capacitance only) in every bench, and the other four cells from their schematics, so signoff labels every analog row "on the schematic".

<!-- results table: written by doc/results.py -->

Run: `bash .ci/run` on a clean clone at commit 56983c7, 1955 s on 8 cores; `signoff run signoff/carrierrail.toml` ended in SIGNOFF OPEN with only the items of signoff/pending open (spec 63 of 65 items, 1587 s; faults 5 of 7, 292 s, the other two listed misses), and divider, erramp and sdbuf_fb each in SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Woken by EN through the sequencer, VOUT at 1 mA (typical) | at least 1.164, at most 1.236 | 1.1942 | V | tt | 1.1942 | 1.1942 | met on the schematic |
| Woken by EN through the sequencer, VOUT at 1 mA | at least 1.164, at most 1.236 | 1.1931 | V | ss_cold | 1.1931 | 1.1942 | met on the schematic |
| VOUT, untrimmed, loads 1 uA and 1 mA, VIN 1.8 V and 3.6 V | at least 1.164, at most 1.236 | 1.1916 | V | ff_hot vdd=1.8 | 1.1916 | 1.2013 | met on the schematic |
| VOUT, untrimmed, loads 1 uA and 1 mA, mismatch samples | at least 1.164, at most 1.236 | 1.1853 | V | tt sample 6 | 1.1853 | 1.209 | met on the schematic |
| Ground current IIN - IOUT at 1 uA load, VIN 3.3 V | at most 6 | 2.7742 | uA | tt | 2.7742 | 2.7742 | met on the schematic |
| Ground current at 1 uA load, VIN 3.3 V (stretch) | at most 3 | 2.7742 | uA | tt | 2.7742 | 2.7742 | met on the schematic (stretch) |
| VIN supply current with EN low | at most 0.5 | 0.074093 | uA | ff_hot | 0.0051004 | 0.074093 | met on the schematic |
| Loop phase margin, double injection, loads 1 uA to 1 mA | at least 45 | 64.351 | deg | ff_hot | 64.351 | 86.947 | met on the schematic |
| Reference current after a VIN ramp from 0 V | at least 25 | 60.183 | nA | ss_cold | 60.183 | 110.5 | met on the schematic |
| VOUT undershoot, 1 uA to 1 mA step with a 100 ns edge | at most 60 | 10.021 | mV | ff_hot | 7.675 | 10.021 | met on the schematic |
| Lowest PGOOD during the load step, as a fraction of VDDC | at least 0.9 | 1 |  | ff_hot | 1 | 1 | met on the schematic |
| EN to PGOOD at 1 mA | at most 200 | 114.03 | us | ss_cold | 71.508 | 114.03 | met on the schematic |
| Highest VOUT from EN to the end of the wake-up run | at most 1.3 | 1.1943 | V | tt | 1.1931 | 1.1943 | met on the schematic |
| Supply rejection at 100 kHz and 1 mA, extracted core (stretch) | at least 40 | 54.233 | dB | ff_hot | 54.233 | 56.571 | met on the schematic (stretch) |
| Model EN-to-PGOOD time against the transistors' | at most 15 | 1.2144 | % | tt | 1.2144 | 1.2144 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.296 | ns | tt | 0.296 | 0.296 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.125 | ns | tt | 0.125 | 0.125 | met |
| Current limit that the core model takes from its block run, VOUT held at 0.1 V | at least 8, at most 20 | 8.6416 | mA | ss_cold | 8.6416 | 17.904 | met on the schematic |
| Ground current at 1 uA that the core model takes from its block run, VIN 3.3 V | at most 6 | 2.74 | uA | tt | 2.74 | 2.74 | met on the schematic |
| Loop phase margin with 330 nF and with 2.2 uF of output capacitance, ESR 0.1 ohm, loads 1 uA to 1 mA | at least 45 | 59.047 | deg | tt | 59.047 | 93.689 | met on the schematic |
| Least gate drive VIN minus en_bias_p or en_loop_p from 50 us after VDDC is lost while VIN is at least 1.8 V, VIN up before VDDC and VDDC lost while running | at least 0.9 | 0.91658 | V | ff_hot | 0.91658 | 1.971 | met on the schematic |
| Highest VOUT while VDDC is absent, from 100 us after VOUT has fallen through 0.1 V | at most 0.1 | 0.0019401 | V | tt | 9.9275e-07 | 0.0019401 | met on the schematic |
| VIN supply current while VDDC is absent, over the last 20 us at full VIN | at most 0.5 | 0.042196 | uA | ff_hot | 0.0049218 | 0.042196 | met on the schematic |
| EN to PGOOD at 1 mA, once after VIN came up before VDDC and once with VDDC and EN up before VIN | at most 200 | 131.58 | us | ss_cold | 71.524 | 131.58 | met on the schematic |
| VOUT at 1 mA from 20 us to 30 us after PGOOD, both wake-ups of the power-up run | at least 1.164, at most 1.236 | 1.1915 | V | ss_cold | 1.1915 | 1.1942 | met on the schematic |
| Delay from VOUT falling through 1.08 V to PGOOD going low, load falling slowly from 200 ohm to 2 ohm; negative when PGOOD falls first | at most 5 | 3.2476 | us | ff_hot | 2.7221 | 3.2476 | met on the schematic |
| Highest PGOOD after its fall while VOUT is below 1.08 V, load falling to 2 ohm, as a fraction of VDDC | at most 0.1 | 8.88e-05 |  | ss_cold | 4.6613e-05 | 8.88e-05 | met on the schematic |
| Delay from VOUT falling through 1.08 V to PGOOD going low, VIN falling to 0.6 V at 1 mA; negative when PGOOD falls first | at most 5 | -2.1406 | us | ss_cold | -7.6517 | -2.1406 | met on the schematic |
| Highest PGOOD after its fall while VOUT is below 1.08 V, VIN at 0.6 V, as a fraction of VDDC | at most 0.1 | 3.4488e-06 |  | ff_hot | 1.361e-09 | 3.4488e-06 | met on the schematic |
| Delay from VOUT reaching 1.14 V to ea_out leaving its high rail during wake-up; negative when it leaves first | at most 1 | -10.197 | us | ff_hot | -15.658 | -10.197 | met on the schematic |
| VOUT drift in the 100 us before the load step | at most 0.1 | 0.041447 | mV | tt | 0.041447 | 0.041447 | met on the schematic |
| VOUT at which PGOOD's comparator rises, slow ramp | at least 1.128, at most 1.152 | 1.1368 | V | ff_hot | 1.1368 | 1.1382 | met on the schematic |
| VOUT at which PGOOD's comparator falls, slow ramp | at least 1.068, at most 1.092 | 1.0807 | V | ss_cold | 1.0794 | 1.0807 | met on the schematic |
| VOUT at which PGOOD's comparator rises, mismatch samples | at least 1.128, at most 1.152 | 1.1344 | V | tt sample 9 | 1.1344 | 1.1398 | met on the schematic |
| VOUT at which PGOOD's comparator falls, mismatch samples | at least 1.068, at most 1.092 | 1.0769 | V | tt sample 9 | 1.0769 | 1.0824 | met on the schematic |
| Edges of pg_raw over a slow VOUT ramp through both thresholds and back | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Edges of pg_raw over the slow ramp, mismatch samples | at least 2, at most 2 | 2 |  | tt sample 1 | 2 | 2 | met on the schematic |
| Standard deviation of VOUT at 1 mA, the worse of the two loads, over mismatch samples | at most 0.006 | 0.0048138 | V | tt, sigma of 30 samples | 0.0048138 | 0.0048138 | met on the schematic |
| Load current into a 10 ohm short after a wake-up at 1 mA | at least 8, at most 20 | 8.6482 | mA | ss_cold | 8.6482 | 17.874 | met on the schematic |
| Load current into a 10 ohm short, mismatch samples | at least 6, at most 24 | 11.759 | mA | tt sample 8 | 11.759 | 15.458 | met on the schematic |
| Largest HV gate-source voltage, either channel terminal taken as source, wake-up and re-wake run | at most 3.3 | 3.636 | V | ff_hot | 1.8441 | 3.636 | missed on the schematic |
| Largest HV gate-source voltage, either channel terminal taken as source, shutdown run | at most 3.3 | 3.6361 | V | ff_hot | 1.844 | 3.6361 | missed on the schematic |
| Largest HV gate-source voltage to the physical source, wake-up and re-wake run | at most 3.3 | 2.9428 | V | tt | 1.8441 | 2.9428 | met on the schematic |
| Largest HV gate-source voltage to the physical source, shutdown run | at most 3.3 | 2.9428 | V | tt | 1.844 | 2.9428 | met on the schematic |
| Largest LV gate voltage to either channel terminal, wake-up and re-wake run | at most 1.5 | 1.3455 | V | ff_hot | 1.2437 | 1.3455 | met on the schematic |
| Largest LV gate voltage to either channel terminal, shutdown run | at most 1.5 | 1.3455 | V | ff_hot | 1.2475 | 1.3455 | met on the schematic |
| Loop phase margin on the nominal devices, double injection on one copy, loads 1 uA to 1 mA | at least 55 | 64.351 | deg | ff_hot | 64.351 | 86.947 | met on the schematic |
| Loop phase margin at 100 uA over mismatch samples at tt; a sample whose loop gain is not positive at DC fails | at least 45 | 55.775 | deg | tt iload_ua=100 sample 12 | 55.775 | 80.816 | met on the schematic |
| Loop phase margin at 300 uA over mismatch samples at tt; a sample whose loop gain is not positive at DC fails | at least 45 | 52.845 | deg | tt iload_ua=300 sample 3 | 52.845 | 81.303 | met on the schematic |
| Loop phase margin at 100 uA over mismatch samples at ss_cold; a sample whose loop gain is not positive at DC fails | at least 45 | 56.859 | deg | ss_cold iload_ua=100 sample 3 | 56.859 | 89.278 | met on the schematic |
| Loop phase margin at 300 uA over mismatch samples at ss_cold; a sample whose loop gain is not positive at DC fails | at least 45 | 53.804 | deg | ss_cold iload_ua=300 sample 3 | 53.804 | 87.439 | met on the schematic |
| Loop phase margin at 100 uA over mismatch samples at ff_hot; a sample whose loop gain is not positive at DC fails | at least 45 | 58.474 | deg | ff_hot iload_ua=100 sample 12 | 58.474 | 75.502 | met on the schematic |
| Loop phase margin at 300 uA over mismatch samples at ff_hot; a sample whose loop gain is not positive at DC fails | at least 45 | 56.161 | deg | ff_hot iload_ua=300 sample 12 | 56.161 | 77.219 | met on the schematic |
| VOUT span over 1 uA and 1 mA at VIN 1.8 V and 3.6 V, settled readings | at most 10 | 9.64 | mV | ff_hot | 7.707 | 9.64 | met on the schematic |
| VOUT drift in the 100 us before each light-load reading of the regulation run | at most 0.05 | 0.034 | mV | ff_hot | 0.007 | 0.034 | met on the schematic |
| Least VOUT step between neighbouring trim codes, 1 mA | at least 4.4 | 4.6424 | mV | ss_cold | 4.6424 | 4.8455 | met on the schematic |
| Largest VOUT step between neighbouring trim codes, 1 mA | at most 5.3 | 4.8572 | mV | ff_hot | 4.8149 | 4.8572 | met on the schematic |
| VOUT at code 1111 above code 1000, 1 mA | at least 30 | 33.65 | mV | ss_cold | 33.65 | 33.974 | met on the schematic |
| VOUT at code 1000 above code 0000, 1 mA | at least 30 | 38.292 | mV | ss_cold | 38.292 | 38.793 | met on the schematic |
| VOUT rises with every trim code from 0000 to 1111 (1 when it does) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VOUT at which PGOOD's comparator rises, slow ramp, trim codes 0000 and 1111 | at least 1.128, at most 1.152 | 1.1368 | V | ff_hot code=15 | 1.1368 | 1.1382 | met on the schematic |
| VOUT at which PGOOD's comparator falls, slow ramp, trim codes 0000 and 1111 | at least 1.068, at most 1.092 | 1.0807 | V | ss_cold code=0 | 1.0794 | 1.0807 | met on the schematic |
| Lowest VOUT at the trimmed code over 1 uA and 1 mA at VIN 1.8 V and 3.6 V, settled readings, mismatch samples | at least 1.191 | 1.1928 | V | tt sample 26 | 1.1928 | 1.1992 | met on the schematic |
| Highest VOUT at the trimmed code over 1 uA and 1 mA at VIN 1.8 V and 3.6 V, settled readings, mismatch samples | at most 1.209 | 1.207 | V | tt sample 11 | 1.2017 | 1.207 | met on the schematic |

<!-- end of results table -->

Sign-off limits are the specification's. The two rows shown as missed (the gate-stress rows that count the drain as a source) stand in `signoff/pending` with their reasons and three recorded attempts each. Two rows of the specification are stretch goals and gate nothing. The project adds its own rows on VOUT's sigma, load and line regulation together from settled readings, the power-good thresholds and edges, the error amplifier leaving its rail during wake-up, VOUT having settled before the load step, the current limit, power good under faults, HV gate stress to either channel terminal and to the physical source, LV gate stress to either channel terminal (at most the kit's 1.5 V), the power-up order, the model's parameters, and the loop's phase margin: at least 55 degrees on the nominal devices at every corner and load, at least 45 degrees over 30 mismatch samples at 100 uA and 300 uA at each of the three corners with every loop gain positive at DC, and at least 45 degrees with 330 nF and with 2.2 uF of output capacitance.

The run times of each bench in the last CI run are under CI time. The step and climit benches drive the analog top through its level shifters at the sequencer's enable times, with no co-simulated clock, and take 15 s to 45 s a run. The step bench's row on PGOOD during the step takes the gated pg_raw that the sequencer samples, because PGOOD can fall only after the sequencer has sampled it low. The benches that judge the sequencer or its PGOOD timing (wake, shutdown, powerup, overload, vindip, and the model's wake-up) co-simulate it, with CLK from a behavioural 5 ns trapezoid that sets no breakpoints (doc/design_notes.md). With eight runs at once, as CI runs them, every run takes longer than alone.

## Build and test

You need the IHP SG13G2 kit under `PDK_ROOT`, with xschem, ngspice 45, Icarus Verilog, OpenVAF, Magic, a Python with the klayout module (`$PYTHON_EXE`, or `python3`), OpenROAD with the stock flow under `$FLOW_HOME`, Python 3 with pip, and `signoff`, the project's sign-off tool. The divider's GDS needs the klayout module at build time, because a short script adds the rhigh implant layers that Magic leaves out. `signoff` judges what the project builds, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the load-step bench at the typical corner (this builds the netlists, the layouts and the sequencer model first). Every row on it is met, so it ends with exit status 0:

    make sim

Run the wake-up bench at the typical corner. It prints the wake-up time, the VOUT peak and the gate stress. Its row `gate_stress_wake`, which counts an off device's drain as a source, is known to miss (see Not done yet), so `signoff sim` and make end with an error there:

    make sim-wake

Run the tests and the whole sign-off, as CI does:

    make check

The wake and shutdown benches save the voltage of every HV device terminal for the gate-stress rows. When a cell gains, loses or renames such a node, rewrite their node lists (the tests fail until you do):

    python3 -m measure.stress benches/wake.sp benches/shutdown.sp

`make` alone netlists the seven leaf cells into `build/netlist/`, compiles the sequencer for Icarus and compiles the core model with OpenVAF. `make sequencer` runs the sequencer's own Icarus bench. The test `tests/test_sequencer_cosim.py` runs spice/sequencer.spice in ngspice with Icarus for 16 us and checks that each trim_q pin carries its own bit of TRIM. While designing, you can run one bench at one corner with `signoff sim signoff/carrierrail.toml BENCH --corner tt`.

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must fail the check named in its configuration: `ibias_no_startup` leaves ibias's start-up branch out of the drawing and must fail `bias_starts`; `seq_hold_no_restart` (below) must fail the sequencer bench; `divider_trim_bits_swapped` wires trim bits 0 and 1 to each other's switch levels, in the schematic and the layout, and must fail `trim_monotonic`; `divider_short_units` (under Core model) was planted to fail `model_ground_current`, is now aimed at `ground_current`, the iq bench's single run at tt, and is a listed miss; `erramp_pair_swap` must fail erramp's LVS; `erramp_m10_one_unit` draws erramp's cascode bias device M10 as one unit instead of three, in the schematic and the layout, and was planted to fail `gate_source_shutdown` (3.57 V at ff_hot on the PMOS mirror, gate pm, on the circuit before the shunt MS). On the present circuit it reads 3.25 V at tt, under the row's 3.3 V, so it is no longer caught and stands in `signoff/pending` as a listed miss. `sdbuf_fb_ms_long` draws the shunt MS 180 um long instead of 18 um, in the schematic and the layout, and must fail `phase_margin_nominal` (45.7 degrees at tt and 41.9 degrees at ff_hot in a hand run of the patched copy, runs/shunt_half_size.md). `sdbuf_fb_short_boost` draws the boost copy MB 0.6 um long instead of 1.8 um and must fail `phase_margin_mismatch_ff_hot_100ua`. The shunt outweighs most of that boost: by hand, the patched copy kept 45.9 degrees at tt and 50.3 degrees at ss_cold over 30 samples, and missed only at ff_hot, with 44.8 degrees in sample 12 at 100 uA, so the row catches it by 0.2 degrees and the nominal rows not at all (62.7 degrees at ff_hot).

## Design

| Cell | Supply | Function |
|---|---|---|
| ibias | VIN | beta multiplier with an rppd resistor and 36 um2 devices, 100 nA at tt; MIM start-up kick on the VIN ramp plus a diode-chain pull-up of a few nA that leaves the zero-current state no DC solution; sources about 45 nA to pgcomp; PMOS switches on the PMOS-side enable, the injection switch on the VDDC-level one, narrow and long so that VDDC holds the start-up injection to about 2 uA |
| erramp | VIN | symmetrical amplifier with a PMOS input pair, about 50 dB; its tail six times an 85 nA base bias plus the boost, which MB keeps to a tenth of the tail at 100 uA; NMOS mirrors of twelve 10 um fingers (144 um2) against offset; cascoded PMOS mirror on the VIN side; output clamped a PMOS threshold above its cascode bias; disabled by en_loop_p, which ties its bias to VIN, and by the VDDC-level en_loop_b, which holds its output low |
| sdbuf_fb | VIN | driver MD, replica MR, current cap MT that sets the wake-up ramp, boost copy MB with its own cap, the shunt MS on ea_out (a diode-connected copy of MD, 0.3 um by 18 um, a tenth of MB) that damps the boost's inner loop, and a 20 uA output sink that turns on only below about 0.4 uA of pass current, which happens only at erramp's low rail; MT, MTB, MSK and the limit diode MLD are one 4 um by 1.2 um unit finger, 600 nA in MLD |
| passdev | VIN | 200 units of MR (800 um) and the switch that ties pgate to VIN in shutdown, on the PMOS-side enable |
| divider | VOUT, VDDC | rhigh string of 2.45 Mohm: 34 units of 68 kohm, pg_lo at 20/36 and pg_hi at 19/36, and between pg_hi and 17/36 a fine string of 15 graded pieces with 16 taps, so VOUT steps 4.8 mV per trim code; a tree of 30 transmission gates (LV PMOS 1 um, LV NMOS 0.3 um) selects one tap into fb and carries no DC current; four LV inverters on VDDC give the complements, each level's two control lines are kept apart by a VSS line, and with VDDC lost every PMOS is on; 5 pF feed-forward MIM from VOUT to fb past the switches |
| pgcomp | VOUT | LV comparator biased by a current from ibias; its reference through a 200 kohm rppd filter; its output selects its own tap; output forced low without bias (a 10 nA pull-up on its bias-loss node) and while VOUT is below about 0.85 V |
| lshv | VDDC, VIN | static level shifter that holds its outputs low without VDDC; a latch clamped by cascodes four diode drops below VIN gives the PMOS-side output, and its VDDC-level input inverter gives the complement (en_loop_b for erramp) |

The leaf cells are xschem schematics in `xschem/`, with the reason for each size beside the device. `spice/ldo_core.spice` and `spice/carrierrail.spice` are the levels above, and `spice/sequencer.spice` brings the sequencer into ngspice as an Icarus co-simulation, with the kit's standard cells at transistor level on its EN, RST_N and outputs and on the gated pg_raw. The benches in `benches/` are plain ngspice decks, and `measure/` takes the phase margin, wake-up time, load-step, power-good and gate-stress figures from what they write. The plan's review and the later design failures are in `doc/design_review.rst` and `doc/design_notes.md`.

## Layout of the core

erramp and sdbuf_fb are drawn by `layout/erramp.tcl` and `layout/sdbuf_fb.tcl`, each of which places the kit's Magic device generators and wires them on Metal1 and Metal2. `make layout` writes `build/mag/` and `build/gds/`. Every size is a variable at the top of its script, and every coordinate follows from those variables and the placed cells, so a resized device needs no other edit. Each block has VIN along its top edge, VSS along its bottom edge and its other ports labelled at one side.

| Block | Area | Matching |
|---|---|---|
| erramp | 10665 um2 | input pair as four units each, ABBA over BAAB with end dummies, in its own n-well on tail; M3 to M6 as 48 interleaved unit fingers with end dummies; M7, M7C, M8, M8C side by side; a guard ring around each group |
| sdbuf_fb | 12745 um2 | MR as one pass unit between two dummies; MD and MDS interleaved from one 0.3 um finger, MB a single 1.8 um long finger and MS a single 18 um long finger beside them; MT, MTB, MSK and MLD interleaved from one unit finger in four rows with MLD at the centre and end dummies; MPC among the six MPC2 units |

The divider is drawn by `layout/divider.tcl` in the same way. Its 34 units stand in one row, the upper string's units (R20 to R36) and the lower string's (R1 to R17) interleaved so that both groups have their centroid at the row's middle, with a dummy at each end. The fine string sits in the middle of that row, RY and RX upright like the units and the 15 short pieces turned across, so the 16 taps leave at an even pitch to the switch tree on the right. The tree's four levels stand side by side, each a column of PMOS in its own n-well on t0 and a column of NMOS, with the inverters and the trim ports below them. CFF lies over the resistor row, its lower plate on fb and its upper plate on the VOUT rail. The divider is wired on Metal1 and Metal2, with the tree's control lines, a VSS shield between the two lines of each level, and ground on Metal3, fb's return to CFF on Metal4, and CFF's plates on Metal5 and TopMetal1. Magic writes rhigh without the nSD and EXTBlock layers, so `layout/rhigh_implants.py` adds them to the GDS after Magic (without them LVS fails).

| Block | Area |
|---|---|
| erramp | 10665 um2 |
| sdbuf_fb | 12745 um2 |
| divider | 15375 um2 |

signoff/erramp.toml, signoff/sdbuf_fb.toml and signoff/divider.toml sign each block off alone: the kit's KLayout DRC, LVS with Magic and netgen, and one row on the extracted netlist at tt, ss_cold and ff_hot (erramp's systematic offset in a unity-gain loop, sdbuf_fb's driver-current cap, and the divider's ratio fb over VOUT at code 1000, within 0.499 to 0.501). signoff/carrierrail.toml then simulates the three blocks from their extracted layouts (capacitance only) in every bench, while the other four cells are schematics with estimated wire loads. A planted layout fault, one of M1's units drawn on M2's side, must fail erramp's LVS. `make layout-png` draws `doc/erramp_layout.png`, `doc/sdbuf_fb_layout.png` and `doc/divider_layout.png` from the built GDS.

![erramp](doc/erramp_layout.png)

![sdbuf_fb](doc/sdbuf_fb_layout.png)

![divider](doc/divider_layout.png)

## Output trim

A production test sets TRIM[3:0] once, to take out the offset of erramp that dominates VOUT's spread over mismatch. The code moves only erramp's fb tap, along a fine string of 15 graded rhigh pieces between pg_hi and 17/36 of the divider. Each piece is sized so that VOUT rises by the same step for every code, 4.85 mV by design, and code 1000 sits exactly at 18/36, the untrimmed ratio. pg_hi and pg_lo do not move, so PGOOD's thresholds stay where they are whatever the code. A binary tree of transmission gates, one level for each bit, selects the tap. The switches carry no DC current, and they are small because their gate leakage flows into the taps. With VDDC lost every gate is low, every PMOS is on and fb still reaches the string. The sequencer holds the code (see Pins), and the analog core takes it as four VDDC-level inputs.

Every bench drives code 1000 through 1 kohm from VDDC-level sources, with a 5 ns edge on TRIM3 at 5 us (the power-up bench takes TRIM3 from VDDC itself, and the AC benches hold it from the start, because their operating point takes each source at its DC value). Two benches judge the trim:

| Bench | Runs | Rows |
|---|---|---|
| trimsweep | the analog core at 1 mA, stepping the 16 codes in one transient, 40 us each, at every corner on the nominal devices; `measure/post.py` averages the last 10 us of each code | `trim_step_min` and `trim_step_max` (4.4 mV to 5.3 mV), `trim_range_up` and `trim_range_down` (30 mV or more each side of code 1000), `trim_monotonic` |
| trim | `python3 -m trim.bench`, the production trim at tt over 30 mismatch samples: VOUT at 1 uA and 1 mA and VIN 1.8 V and 3.6 V at code 1000, the code that brings the middle of those four readings nearest 1.2 V at the nominal step (`trim/code.py`), and the four readings again at that code | `trimmed_vout_low` and `trimmed_vout_high` (1.191 V to 1.209 V) |

The pgcomp bench also runs at codes 0000 and 1111 for the rows `pg_rise_trim_ends` and `pg_fall_trim_ends`. The two runs of one trim sample are decks that differ only in the four code sources, so they draw the same mismatch; forced to code 1000, the second run repeats the first to the last digit. The trim's cost in VOUT and phase margin is recorded in runs/trim_cost.md, and fb's connection while VDDC is lost in runs/trim_vddc_loss.md. The datasheet gives the code table, the trimmed accuracy and the production-test procedure.

## Sequencer through the stock flow

`make flow` runs rtl/wake_seq.sv through the stock OpenROAD flow of the ihp-sg13g2 platform (`$FLOW_HOME`), with sg13g2_stdcell, in its own work folder `build/flow/`, and prints the figures of the three flow rows. The flow repairs and times two corners, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty views. `flow/config.mk` holds the design settings and `flow/wake_seq.sdc` the constraints: a 2 MHz clock, a fifth of the period as input and output delay, and a derate of 0.95 early and 1.05 late. The core is 53.76 um by 56.70 um in a die of 89.28 um by 94.5 um, the smallest on the site and row grid that takes the stock power grid. The flow runs on two threads, and the gate netlists (`1_2_yosys.v`, `6_final.v`) stay in `build/flow/results/`.

Route violations are the detailed router's count after its last iteration. `flow/slack.tcl` runs `report_checks` for setup and hold at each corner on 6_final.odb, 6_final.sdc and 6_final.spef, and `flow/report.py` prints the worst slack of each corner. A missing or unreadable figure stops the script with an error, and so does a failed step of the flow.

| Figure | Value | Worst path |
|---|---|---|
| route_violations | 0 | |
| slack_slow_ns | 0.296 | hold, en_sync[0] to en_sync[1] |
| slack_fast_ns | 0.125 | hold, en_sync[0] to en_sync[1] |

These are from `signoff sim signoff/carrierrail.toml flow --corner tt`, which took 54 s. Setup slack is about 399 ns at both corners, because every path is a few gates long and its input or output budget takes only 100 ns of the 500 ns period.

A planted logic fault, `tests/faults/seq_hold_no_restart.patch`, keeps the pg_raw hold count from restarting when pg_raw falls. It must fail the sequencer bench, which then counts one failure (PGOOD rises during a 31-cycle pg_raw pulse that follows a 20-cycle one). This was run by hand on a patched copy and not yet through `signoff run`.

## Core model

`model/ldo_core.va` is a Verilog-A model of `ldo_core` with exactly its ports, compiled by OpenVAF into `build/ldo_core.osdi` (`make model`). It is continuous-time only, so it holds no cross, timer, transition, idtmod or absdelay. Its equations are these:

- VOUT settles to the trimmed ratio times vref plus `offset`, less the pass current over `gm_dc`. The trimmed ratio is `ratio` plus `ratio_step` for each code above 1000, with the code read from the four trim inputs against half of VDDC.
- The loop is proportional at a unity-gain frequency that rises linearly from `ugf_light` toward `ugf_heavy` at 1 mA, with an integral path `zero_ratio` times below it, so the DC equation above holds exactly.
- The pass current is clipped at `ilim` plus `ilim_slope` times VOUT, which sets the wake-up ramp into the output capacitor, and at the 20 uA output sink.
- The bias follows en_bias with the time constant `t_bias`, and the loop follows en_loop (and the bias) with `t_loop`.
- The ground current is `iq` plus `k_gnd` times the pass current, and the divider draws VOUT over 2.4 Mohm.
- pg_raw is a latch state that chooses its own threshold (`v_rise` while low, `v_fall` while high) and follows with the time constant `t_pg`. It is held low without bias and below 0.9 V.

The bench `model` of `signoff/carrierrail.toml` runs `python3 -m model.bench` at each corner. It simulates five short block runs on the transistor core, at that corner, takes the model's parameters from them (`measure/model.py`), and then runs the model and the transistors in one wake-up testbench (VIN ramp, VDDC, EN, 2 MHz CLK, the sequencer in Icarus, 1 mA load, 470 nF with 0.1 ohm).

| Block run | Circuit | Parameters |
|---|---|---|
| regulation | core and level shifters, 1 uA until 900 us, then 1 mA | `offset` and `gm_dc` from VOUT at both loads, `iq` and `k_gnd` from VIN current less VOUT current |
| limit | core and level shifters, VOUT held at 0.1 V, then raised to 1 V over 30 us | `ilim` and `ilim_slope`, `t_loop` as the charge-equivalent delay after en_loop, `t_bias` from the reference current settling within 10% after en_bias |
| pg | ibias, divider and pgcomp with the sequencer's AND gate, VOUT ramped at 0.1 V/ms up and down, then at 23 mV/us | `v_rise`, `v_fall`, `t_pg` from the delay on the fast ramp |
| loop | core broken at fb, enables at their enabled levels, 1 uA and then 1 mA, 470 nF with 0.1 ohm, AC from 10 Hz to 10 MHz at 10 points a decade | `ugf_light` at 1 uA and `ugf_heavy` at 1 mA (`i_heavy`), by double injection |

The loop run (`model/loop.sp`) injects the voltage and the current in two AC runs in turn on one copy of the loop, because under mismatch two copies would sit at two operating points, and combines them with `measure/loop.py`. Every operating point comes from a 1 ms `optran` with the supplies ramped over 20 us. ngspice takes the end of that transient as the operating point, so a shorter one leaves the output capacitor charging at 1 uA and raises the light-load figure (doc/design_notes.md). The Verilog-A defaults (1 kHz and 138 kHz) are never used by the bench. Note that the model's line through `ugf_light` at zero load reaches `ugf_light` plus 0.1% of the span at 1 uA, about 8% above the figure measured there at tt. The unity-gain frequencies bear on load steps and on the end of the wake-up, and the wake-up figures moved by less than 0.01 us when they were first taken from the loop run.

| Figure, extracted core, clean-clone CI at commit 56983c7 | tt | ss_cold | ff_hot |
|---|---|---|---|
| unity-gain frequency at 1 uA, kHz | 1.166 | 1.151 | 0.959 |
| phase margin at 1 uA, deg | 85.6 | 86.7 | 86.5 |
| unity-gain frequency at 1 mA, kHz | 95.2 | 96.0 | 79.9 |
| phase margin at 1 mA, deg | 71.9 | 79.0 | 69.9 |
| EN to PGOOD, model and transistors, us | 84.5, 83.5 | 117.0, 114.0 | 73.0, 71.5 |
| wake_error_pct | 1.21 | 2.60 | 2.12 |
| current limit at 0.1 V, mA | 13.61 | 8.64 | 17.90 |
| loop delay after en_loop, us | 5.79 | 9.60 | 3.85 |
| ground current at 1 uA, uA | 2.74 | 2.07 | 3.73 |
| pg_raw rise and fall, V | 1.1377, 1.0798 | 1.1383, 1.0805 | 1.1370, 1.0791 |
| trim step, mV, and worst distance from the line, mV | 4.829, 0.017 | 4.804, 0.128 | 4.851, 0.011 |

The bench prints every extracted parameter, `t_wake_model_us`, `t_wake_transistor_us` and `wake_error_pct`, and exits non-zero when a run fails or a figure cannot be taken. The row `model_agreement` holds the error to 15% at tt. The project's rows `model_current_limit` (8 mA to 20 mA at every corner) and `model_ground_current` (at most 6 uA at tt) watch the model's own parameters. The trim sweep (`model/trimsweep.sp`, the 16 codes at 1 mA) gives `ratio_step` as the slope of a least-squares line of VOUT against the code over vref, and the bench prints that step (`trim_step_mv`) and the worst distance of a code from the line (`trim_line_error_mv`).

The planted fault `tests/faults/divider_short_units.patch` draws every divider unit a tenth as long in the schematic. On the undrawn divider it raised the ground current that the model takes from its regulation run to 6.91 uA at tt and failed `model_ground_current`. The benches now simulate the divider's extracted layout, which the patch leaves as drawn, so the fault is no longer caught and stands in `signoff/pending` as a listed miss. It is aimed at `ground_current` now, the iq bench's single run at tt, which measures the same current in a tenth of the model bench's time. The same slip drawn in `layout/divider.tcl` as well, with every piece of the string a tenth as long, leaves a resistor row about 10 um tall under the 58 um CFF, and Magic's extraction of it had not ended after 11 minutes in a hand run, when it was stopped.

The bench took 1066 s for its three corners together in the clean-clone CI at commit 56983c7, with eight runs at once.

The model's limit run and the climit bench agree once the climit bench reads its short after the output capacitor has emptied (7.91 mA and 7.92 mA at ss_cold before MT grew to 110 units, 8.65 mA and 8.65 mA after); doc/design_notes.md gives the cause. In a `signoff run` of the circuit committed as a005cd1, that earlier fault failed `model_current_limit`, as it had to.

## Power-up order

`benches/powerup.sp` runs the whole circuit at 1 mA through three supply orders in one transient. VIN ramps to the corner's supply in 20 us while VDDC, EN, CLK and RST_N are at 0 V, and VDDC follows 40 us later, then RST_N and EN, and the circuit must wake. 183 us after EN, VDDC falls to 0 V in 1 us and takes the control pins with it, and the 1 mA load discharges VOUT for about 650 us. VIN is then removed, VDDC returns with RST_N and EN, and VIN ramps up again 20 us after EN. The control pins are VDDC times a unit waveform, so they can never stand above VDDC, and the clock runs only while VDDC is up. `python3 -m measure.post powerup` takes the figures from the table that the deck writes.

| Figure | Taken over | Row | Limit |
|---|---|---|---|
| en_p_gap_v | least gate drive that en_bias_p and en_loop_p give their PMOS switches (VIN less the higher of the two) from 50 us after VDDC falls below 5% of its level, while VIN is at least 1.8 V | powerup_enables_low | at least 0.9 V |
| vout_off_v | highest VOUT while VDDC is absent, from 100 us after VOUT has fallen through 0.1 V | powerup_vout_off | at most 0.1 V |
| ivin_off_ua | VIN current while VDDC is absent, last 20 us at full VIN | powerup_vin_current | at most 0.5 uA |
| t_en_to_pgood_us | EN to PGOOD, both wake-ups | powerup_wake_time | at most 200 us |
| vout_v | VOUT from 20 us to 30 us after PGOOD, both wake-ups | powerup_regulates | 1.164 V to 1.236 V |

The enables are judged on the PMOS side, because lshv's only VIN-domain output is en_*_p, which stands at VIN when enabled and a few diode drops below it when not. The switches that it drives (ibias M6 and M11, erramp XMPE, passdev XMSP) need 0.71 V of gate drive for 100 nA in 1 um by 0.5 um at ss, -20 C, so the row asks for 0.9 V. The enables are judged from 1.8 V of VIN, the lowest supply of the specification, because lshv's hold devices have no headroom on the first volt of a VIN ramp. They are also judged only from 50 us after VDDC is lost. The hold node is pulled up by a few nA, and at ss_cold the enables stay high for 36 us to 38 us after VDDC falls (hand runs), while the regulator goes on as if VDDC were there.

The figures below come from the clean-clone CI run at commit 56983c7, on the extracted erramp, sdbuf_fb and divider with the other cells as schematics. Each figure is given for VIN before VDDC, then for VDDC lost while running (for the wake rows, VDDC and EN up before VIN).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| en_p_gap_v, V | 1.92, 1.19 | 0.99, 1.07 | 1.97, 0.92 |
| vout_off_v, mV | 0.002, 1.94 | 0.001, 1.94 | 0.002, 1.94 |
| ivin_off_ua | 0.013, 0.012 | 0.005, 0.005 | 0.042, 0.040 |
| t_en_to_pgood_us | 83.6, 88.6 | 114.1, 131.6 | 71.5, 78.1 |
| vout_v, V | 1.1941, 1.1941 | 1.1915, 1.1915 | 1.1938, 1.1938 |

The least gate drive at tt and ff_hot comes as VIN is removed without VDDC, at 1.8 V to 1.9 V of the falling ramp, because en_bias_p and en_loop_p lag VIN there. At ss_cold it comes at 1.8 V of steady VIN, 1.0 V to 1.1 V in both spans. At ff_hot it holds by 17 mV, so it was run once by hand over 10 mismatch samples there, on the circuit before the trim: the least was 0.9076 V, in the same phase of the run (runs/powerup_mismatch.md). tt and ss_cold were not run over mismatch.

The run is 1120 us long with 380 us of clocked time, and takes 227 s at tt on one core (`signoff sim signoff/carrierrail.toml powerup --corner tt` at commit 2bc6843), above the 90 s budget for a whole-circuit transient. Its 100 ns step ceiling, which keeps every phase of the clock sampled, sets 11,200 of its 13,496 time points, and the clock adds about one point a period.

## Runs outside CI

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges (ss at -20 C and 3.6 V, ss at 85 C and 1.8 V, ff at 85 C and 1.8 V, ss with fast passives, ff with slow passives), from `crossings/carrierrail.toml`. Its record is runs/crossings.md, with each row's worst crossing. `make corner-mismatch` runs the accuracy bench over 30 mismatch samples at ss_cold and ff_hot and the wake bench over 30 samples at ss_cold. Its record is runs/corner_mismatch.md. The loop bench over 30 samples at all five loads, which CI runs at 100 uA and 300 uA only, is recorded in runs/loop_mismatch.md, and the same run with the shunt MS at half its size in runs/shunt_half_size.md. The same bench on other draws of the mismatch models (`--seed`) is in that record too, under Other draws. The wake-up with VIN ramped in 10 us and with 2.2 uF on VOUT, run on scratch copies of the wake bench, is recorded in runs/wake_ramp_and_capacitor.md.

`make curves` runs the wake, step, loop, psrr, overload and climit benches and the regulation bench of `curves/carrierrail.toml` at tt into `build/curves`, and `doc/curves.py` then draws the datasheet curves `doc/curve_*.png` from their tables. The regulation bench holds the core at 1 uA, 10 uA, 100 uA, 300 uA and 1 mA, then sweeps VIN from 1.8 V to 3.6 V at 1 mA and back at 1 uA. Each plot names its run folder, its corner and whether erramp and sdbuf_fb were extracted. The script stops with an error when a table or a printed figure is missing.

## Not done yet

`signoff/pending` lists what is still open, and CI prints it on every run. The two gate-stress rows that take either channel terminal as the source stand there with their best figures and three or more recorded attempts in `runs/`, and `signoff/carrierrail.toml` marks them `out_of_reach` with those attempts. erramp takes the PMOS-side and VDDC-level enables, so with VIN rising to its level in 20 us, as the benches ramp it, no gate holds more than 3.3 V to its physical source at the three corners (rows `gate_source_wake` and `gate_source_shutdown`), and hand runs with a 10 us ramp stay under it there too. A faster ramp raises lshv's latch cascode M28, whose gate vlo lags the ramp. At the ss_cold_3v6 crossing, which CI does not run, sdbuf_fb's X0 holds 3.3045 V to its physical source during the wake-up with either ramp, and M28 holds 3.21 V with the 20 us ramp and 3.34 V with a 10 us ramp (runs/crossings.md, runs/wake_ramp_and_capacitor.md). That crossing stands in `signoff/pending` as well. Off devices still hold VIN from gate to drain, because no branch is cascoded against it and MP cannot be at its area. Two planted faults stand there as listed misses: `erramp_m10_one_unit` and `divider_short_units` (under Core model).

Some met rows hold by a small margin, which you should know before you change the circuit. `load_line_span` reads 9.6 mV at ff_hot against 10 mV, so a larger shunt MS costs that row. With MS at half its size the least margin over mismatch is 45.8 degrees at tt (runs/shunt_half_size.md), which is the shunt's own sizing rule. `powerup_enables_low` reads 0.9076 V in the worst of 10 mismatch samples at ff_hot, as VIN falls through 1.8 V without VDDC (runs/powerup_mismatch.md). The short-boost fault is caught by 0.10 degrees in one sample (44.90 degrees, sample 12 at 100 uA, clean-clone CI at commit 56983c7). The trimmed VOUT reaches 1.2070 V against the row's 1.209 V, because each sample's four readings spread up to 10.8 mV and one code can only centre them.

## CI time

CI took 1955 s on a clean clone with an empty HOME at commit 56983c7 (the run named under Results), over its 30 minutes. The spec phase took 1587 s and summed 12,511 s of run time, by the file times of its run folders (`python3 doc/bench_times.py build/signoff/carrierrail/spec`), and the faults took 292 s, set by the short-boost fault, which reruns 30 samples at ff_hot and 100 uA one at a time. Every bench took longer than in the clean-clone CI at commit 7e753c4 (1499 s, spec 1156 s, 9,083 s summed), including benches that the change does not touch. The load-step bench alone at tt, run side by side on both circuits, took 101 s at commit 56983c7 and 107 s on the circuit before the change, against an average of 83 s a run in that earlier CI, so the machine and not the change set the longer time. Later clean-clone runs, at commit 4246ff9 (documents, the pending list and the stress tests changed since 56983c7), at commit b2fab18 and at commit 90a30ff (documents and the pending list alone), passed in 1778 s (spec 1312 s summing 10,246 s, faults 393 s), 1299 s (spec 1001 s summing 7,854 s, faults 238 s) and 1789 s (spec 1357 s summing 10,670 s, faults 365 s), each with every figure of the results table unchanged and the same open items. The last two ran the same circuit and benches, so the machine alone moved their times by 38%. Clean-clone runs have taken from 1299 s to 2144 s, and 30 minutes is not held with any margin on this machine. On a machine with 2 cores the spec phase would take 65 to 105 minutes by the summed run times of these runs, and the faults add to that.

| Bench | Runs | Summed run time, s |
|---|---|---|
| loop_weak | 180 | 2384 |
| climit | 33 | 1583 |
| trim | 30 | 1091 |
| model | 3 | 1066 |
| powerup | 3 | 887 |
| loop_cap | 3 | 868 |
| accuracy | 36 | 834 |
| overload | 3 | 668 |
| wake | 3 | 667 |
| vindip | 3 | 581 |
| step | 3 | 428 |
| shutdown | 3 | 385 |
| pgcomp | 39 | 352 |
| loop | 3 | 277 |
| psrr | 3 | 118 |
| trimsweep | 3 | 116 |
| flow | 1 | 88 |
| loadline | 3 | 83 |
| iq | 1 | 30 |
| bias_startup | 3 | 5 |
| sequencer | 1 | 0 |
| all | 360 | 12511 |

The datasheet is doc/datasheet.md.
