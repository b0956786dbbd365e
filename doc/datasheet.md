# carrierrail datasheet

carrierrail is a 1.2 V, 1 mA low-dropout regulator hard macro on IHP SG13G2 for the always-on domain of a low-power radio SoC. It runs from 1.8 V to 3.6 V, draws about 2.8 uA of ground current at light load, shuts down to tens of nanoamps, and is woken by EN through a clocked sequencer that asserts PGOOD once the output has held good for 32 clock cycles.

The pass gate is driven by a strong-drive buffer. A replica of one pass-device unit is diode-connected on the pass gate and carries the driver current, so the gate impedance falls and the gate pole rises with the load current, at no cost in quiescent current. A small copy of the driver current is added to the error amplifier's bias, so the amplifier's own pole rises at heavy load. It is kept to about a tenth of the bias at 100 uA. That copy closes a second loop through the amplifier's bias and mirrors, and a diode-connected copy of the driver, a tenth of the boost copy, shunts the amplifier's output. It keeps every loop gain positive at DC, with at least 45 degrees at 100 uA and 300 uA, in the 30 fixed-seed samples at each corner. Other draws can fall below 45 degrees, and at ss, -20 C, 3.6 V and 300 uA a draw was seen whose loop gain is negative at DC. The loop is output-pole dominant on the 470 nF output capacitor.

Every figure in this datasheet comes from a simulation with the kit's models. Nothing here was measured on silicon.

## Block diagram

```
 VIN ──┬──────────────┬──────────────────┬─────────────────────────┐
       │              │                  │                         │
   ┌───┴──┐  nbias ┌──┴─────┐ ea_out ┌───┴──────┐  pgate  ┌────────┴┐
   │ibias ├───────►│ erramp ├───────►│ sdbuf_fb ├────────►│ passdev ├──┬── VOUT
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
| VOUT | output | 1.2 V | regulated output |
| VSS | ground | | common ground |
| VDDC | supply | 1.2 V ±10% | control domain: sequencer and level-shifter inputs |
| VREF | input | 0.6 V | reference; only MOS gates load it |
| EN | input | VDDC | enable, asynchronous to CLK |
| RST_N | input | VDDC | control-domain reset, active low, asynchronous |
| CLK | input | VDDC | 2 MHz |
| PGOOD | output | VDDC | power good, registered |
| TRIM[3:0] | input | VDDC | output trim code from the SoC's fuses, sampled at each wake-up; 1000 is the untrimmed ratio |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.8 | 3.3 | 3.6 | V |
| VDDC | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 85 | C |
| Load current | 0.001 | | 1 | mA |
| Output capacitor | 330 | 470 | 2200 | nF |
| Output capacitor ESR | | 0.1 | | ohm |
| VREF | | 0.6 | | V |
| VREF source resistance | | 10 | | kohm |
| CLK frequency | | 2 | | MHz |

The loop is output-pole dominant, so a smaller capacitor moves the unity-gain frequency up and costs phase margin, and a larger one slows the load-step recovery. The loop was run with 330 nF and with 2.2 uF, each with 0.1 ohm of ESR, at tt, ss_cold and ff_hot on the nominal devices and at all five loads: the least margin was 59.4 degrees, with 330 nF at tt (clean-clone CI at commit 1529e74, erramp and sdbuf_fb extracted). At the crossings of the ranges, the least was 56.6 degrees, at ff_slow_passives (fast transistors, slow passives, 3.6 V, 85 C, a hand run of `signoff sim crossings/carrierrail.toml loop_cap` at commit 7c16497, runs/crossings.md). Other ESR values have not been run, and the capacitor range has not been run over mismatch. Only 470 nF is used by the transient rows.

## Sequencing

After EN rises, en_bias follows two clock edges later, en_loop 32 cycles after that, and PGOOD once the comparator has held high for 32 consecutive cycles. The comparator rises at 1.137 V and falls at 1.080 V of VOUT. PGOOD falls three clock edges after the comparator does, and at once when EN falls. CLK must run during wake-up and whenever PGOOD is relied on.

VIN may come up before VDDC. The level shifters hold both enables low while VDDC is below about 0.6 V, and release them after a loss of VDDC within 50 us (36 us to 38 us at ss_cold, at once at tt and ff_hot). VDDC and EN may also come up before VIN, and the circuit then wakes normally once VIN is there.

## Electrical characteristics

The table is generated by `python3 doc/results.py` from signoff's values of the run named below. Least and greatest are taken over the three corners of the specification, tt (3.3 V, 27 C), ss_cold (1.8 V, -20 C, slow passives) and ff_hot (3.6 V, 85 C, fast passives), and over the 30 fixed-seed mismatch samples where a row has them. Typical is the tt value (the median where tt gives several, for example two supplies). erramp, sdbuf_fb and the divider are their extracted layouts (capacitance only), and ibias, passdev, pgcomp and lshv are schematics, in every row except the model rows, whose figures come from the Verilog-A model with parameters from those same transistor runs.

<!-- results table: written by doc/results.py -->

Run: `bash .ci/run` on a clean clone at commit 56983c7, 1955 s on 8 cores; `signoff run signoff/carrierrail.toml` ended in SIGNOFF OPEN with only the items of signoff/pending open (spec 63 of 65 items, 1587 s; faults 5 of 7, 292 s, the other two listed misses), and divider, erramp and sdbuf_fb each in SIGNOFF PASS.

| Parameter | Least | Typical | Greatest | Unit | Limit | Taken at |
|---|---|---|---|---|---|---|
| Woken by EN through the sequencer, VOUT at 1 mA (typical) | 1.194 | 1.194 | 1.194 | V | 1.164 to 1.236 | tt |
| Woken by EN through the sequencer, VOUT at 1 mA | 1.193 | 1.194 | 1.194 | V | 1.164 to 1.236 | ff_hot, ss_cold, tt |
| VOUT, untrimmed, loads 1 uA and 1 mA, VIN 1.8 V and 3.6 V | 1.192 | 1.197 | 1.201 | V | 1.164 to 1.236 | ff_hot, ss_cold, tt |
| VOUT, untrimmed, loads 1 uA and 1 mA, mismatch samples | 1.185 |  | 1.209 | V | 1.164 to 1.236 | 60 mismatch samples |
| Ground current IIN - IOUT at 1 uA load, VIN 3.3 V | 2.774 | 2.774 | 2.774 | uA | at most 6 | tt |
| Ground current at 1 uA load, VIN 3.3 V (stretch) | 2.774 | 2.774 | 2.774 | uA | at most 3 (stretch) | tt |
| VIN supply current with EN low | 0.0051 | 0.03385 | 0.07409 | uA | at most 0.5 | ff_hot, ss_cold, tt |
| Loop phase margin, double injection, loads 1 uA to 1 mA | 64.35 | 71.64 | 86.95 | deg | at least 45 | ff_hot, ss_cold, tt |
| Reference current after a VIN ramp from 0 V | 60.18 | 82.31 | 110.5 | nA | at least 25 | ff_hot, ss_cold, tt |
| VOUT undershoot, 1 uA to 1 mA step with a 100 ns edge | 7.675 | 8.587 | 10.02 | mV | at most 60 | ff_hot, ss_cold, tt |
| Lowest PGOOD during the load step, as a fraction of VDDC | 1 | 1 | 1 |  | at least 0.9 | ff_hot, ss_cold, tt |
| EN to PGOOD at 1 mA | 71.51 | 83.51 | 114 | us | at most 200 | ff_hot, ss_cold, tt |
| Highest VOUT from EN to the end of the wake-up run | 1.193 | 1.194 | 1.194 | V | at most 1.3 | ff_hot, ss_cold, tt |
| Supply rejection at 100 kHz and 1 mA, extracted core (stretch) | 54.23 | 56.51 | 56.57 | dB | at least 40 (stretch) | ff_hot, ss_cold, tt |
| Model EN-to-PGOOD time against the transistors' | 1.214 | 1.214 | 1.214 | % | at most 15 | tt |
| Self-checking sequencer bench, failed checks | 0 | 0 | 0 |  | at most 0 | tt |
| Sequencer outputs unknown after reset | 0 | 0 | 0 |  | at most 0 | tt |
| Routing violations after the stock flow | 0 | 0 | 0 |  | at most 0 | tt |
| Worst setup or hold slack at the slow corner, 5% derate | 0.296 | 0.296 | 0.296 | ns | at least 0 | tt |
| Worst setup or hold slack at the fast corner, 5% derate | 0.125 | 0.125 | 0.125 | ns | at least 0 | tt |
| Current limit that the core model takes from its block run, VOUT held at 0.1 V | 8.642 | 13.61 | 17.9 | mA | 8 to 20 | ff_hot, ss_cold, tt |
| Ground current at 1 uA that the core model takes from its block run, VIN 3.3 V | 2.74 | 2.74 | 2.74 | uA | at most 6 | tt |
| Loop phase margin with 330 nF and with 2.2 uF of output capacitance, ESR 0.1 ohm, loads 1 uA to 1 mA | 59.05 | 82.12 | 93.69 | deg | at least 45 | ff_hot, ss_cold, tt |
| Least gate drive VIN minus en_bias_p or en_loop_p from 50 us after VDDC is lost while VIN is at least 1.8 V, VIN up before VDDC and VDDC lost while running | 0.9166 | 1.555 | 1.971 | V | at least 0.9 | ff_hot, ss_cold, tt |
| Highest VOUT while VDDC is absent, from 100 us after VOUT has fallen through 0.1 V | 9.928e-07 | 0.0009709 | 0.00194 | V | at most 0.1 | ff_hot, ss_cold, tt |
| VIN supply current while VDDC is absent, over the last 20 us at full VIN | 0.004922 | 0.01241 | 0.0422 | uA | at most 0.5 | ff_hot, ss_cold, tt |
| EN to PGOOD at 1 mA, once after VIN came up before VDDC and once with VDDC and EN up before VIN | 71.52 | 86.08 | 131.6 | us | at most 200 | ff_hot, ss_cold, tt |
| VOUT at 1 mA from 20 us to 30 us after PGOOD, both wake-ups of the power-up run | 1.192 | 1.194 | 1.194 | V | 1.164 to 1.236 | ff_hot, ss_cold, tt |
| Delay from VOUT falling through 1.08 V to PGOOD going low, load falling slowly from 200 ohm to 2 ohm; negative when PGOOD falls first | 2.722 | 2.853 | 3.248 | us | at most 5 | ff_hot, ss_cold, tt |
| Highest PGOOD after its fall while VOUT is below 1.08 V, load falling to 2 ohm, as a fraction of VDDC | 4.661e-05 | 4.696e-05 | 8.88e-05 |  | at most 0.1 | ff_hot, ss_cold, tt |
| Delay from VOUT falling through 1.08 V to PGOOD going low, VIN falling to 0.6 V at 1 mA; negative when PGOOD falls first | -7.652 | -7.652 | -2.141 | us | at most 5 | ff_hot, ss_cold, tt |
| Highest PGOOD after its fall while VOUT is below 1.08 V, VIN at 0.6 V, as a fraction of VDDC | 1.361e-09 | 4.941e-08 | 3.449e-06 |  | at most 0.1 | ff_hot, ss_cold, tt |
| Delay from VOUT reaching 1.14 V to ea_out leaving its high rail during wake-up; negative when it leaves first | -15.66 | -11.24 | -10.2 | us | at most 1 | ff_hot, ss_cold, tt |
| VOUT drift in the 100 us before the load step | 0.04145 | 0.04145 | 0.04145 | mV | at most 0.1 | ff_hot, ss_cold, tt |
| VOUT at which PGOOD's comparator rises, slow ramp | 1.137 | 1.138 | 1.138 | V | 1.128 to 1.152 | ff_hot, ss_cold, tt |
| VOUT at which PGOOD's comparator falls, slow ramp | 1.079 | 1.08 | 1.081 | V | 1.068 to 1.092 | ff_hot, ss_cold, tt |
| VOUT at which PGOOD's comparator rises, mismatch samples | 1.134 |  | 1.14 | V | 1.128 to 1.152 | 30 mismatch samples |
| VOUT at which PGOOD's comparator falls, mismatch samples | 1.077 |  | 1.082 | V | 1.068 to 1.092 | 30 mismatch samples |
| Edges of pg_raw over a slow VOUT ramp through both thresholds and back | 2 | 2 | 2 |  | 2 to 2 | ff_hot, ss_cold, tt |
| Edges of pg_raw over the slow ramp, mismatch samples | 2 |  | 2 |  | 2 to 2 | 30 mismatch samples |
| Standard deviation of VOUT at 1 mA, the worse of the two loads, over mismatch samples | 0.004814 |  | 0.004814 | V | at most 0.006 | tt, sigma of 30 samples |
| Load current into a 10 ohm short after a wake-up at 1 mA | 8.648 | 13.6 | 17.87 | mA | 8 to 20 | ff_hot, ss_cold, tt |
| Load current into a 10 ohm short, mismatch samples | 11.76 |  | 15.46 | mA | 6 to 24 | 30 mismatch samples |
| Largest HV gate-source voltage, either channel terminal taken as source, wake-up and re-wake run | 1.844 | 3.328 | 3.636 | V | at most 3.3 | ff_hot, ss_cold, tt |
| Largest HV gate-source voltage, either channel terminal taken as source, shutdown run | 1.844 | 3.328 | 3.636 | V | at most 3.3 | ff_hot, ss_cold, tt |
| Largest HV gate-source voltage to the physical source, wake-up and re-wake run | 1.844 | 2.943 | 2.943 | V | at most 3.3 | ff_hot, ss_cold, tt |
| Largest HV gate-source voltage to the physical source, shutdown run | 1.844 | 2.943 | 2.943 | V | at most 3.3 | ff_hot, ss_cold, tt |
| Largest LV gate voltage to either channel terminal, wake-up and re-wake run | 1.244 | 1.244 | 1.345 | V | at most 1.5 | ff_hot, ss_cold, tt |
| Largest LV gate voltage to either channel terminal, shutdown run | 1.248 | 1.249 | 1.345 | V | at most 1.5 | ff_hot, ss_cold, tt |
| Loop phase margin on the nominal devices, double injection on one copy, loads 1 uA to 1 mA | 64.35 | 71.64 | 86.95 | deg | at least 55 | ff_hot, ss_cold, tt |
| Loop phase margin at 100 uA over mismatch samples at tt; a sample whose loop gain is not positive at DC fails | 55.77 |  | 80.82 | deg | at least 45 | 30 mismatch samples |
| Loop phase margin at 300 uA over mismatch samples at tt; a sample whose loop gain is not positive at DC fails | 52.85 |  | 81.3 | deg | at least 45 | 30 mismatch samples |
| Loop phase margin at 100 uA over mismatch samples at ss_cold; a sample whose loop gain is not positive at DC fails | 56.86 |  | 89.28 | deg | at least 45 | 30 mismatch samples |
| Loop phase margin at 300 uA over mismatch samples at ss_cold; a sample whose loop gain is not positive at DC fails | 53.8 |  | 87.44 | deg | at least 45 | 30 mismatch samples |
| Loop phase margin at 100 uA over mismatch samples at ff_hot; a sample whose loop gain is not positive at DC fails | 58.47 |  | 75.5 | deg | at least 45 | 30 mismatch samples |
| Loop phase margin at 300 uA over mismatch samples at ff_hot; a sample whose loop gain is not positive at DC fails | 56.16 |  | 77.22 | deg | at least 45 | 30 mismatch samples |
| VOUT span over 1 uA and 1 mA at VIN 1.8 V and 3.6 V, settled readings | 7.707 | 8.306 | 9.64 | mV | at most 10 | ff_hot, ss_cold, tt |
| VOUT drift in the 100 us before each light-load reading of the regulation run | 0.007 | 0.013 | 0.034 | mV | at most 0.05 | ff_hot, ss_cold, tt |
| Least VOUT step between neighbouring trim codes, 1 mA | 4.642 | 4.808 | 4.846 | mV | at least 4.4 | ff_hot, ss_cold, tt |
| Largest VOUT step between neighbouring trim codes, 1 mA | 4.815 | 4.832 | 4.857 | mV | at most 5.3 | ff_hot, ss_cold, tt |
| VOUT at code 1111 above code 1000, 1 mA | 33.65 | 33.81 | 33.97 | mV | at least 30 | ff_hot, ss_cold, tt |
| VOUT at code 1000 above code 0000, 1 mA | 38.29 | 38.61 | 38.79 | mV | at least 30 | ff_hot, ss_cold, tt |
| VOUT rises with every trim code from 0000 to 1111 (1 when it does) | 1 | 1 | 1 |  | at least 1 | ff_hot, ss_cold, tt |
| VOUT at which PGOOD's comparator rises, slow ramp, trim codes 0000 and 1111 | 1.137 | 1.138 | 1.138 | V | 1.128 to 1.152 | ff_hot, ss_cold, tt |
| VOUT at which PGOOD's comparator falls, slow ramp, trim codes 0000 and 1111 | 1.079 | 1.08 | 1.081 | V | 1.068 to 1.092 | ff_hot, ss_cold, tt |
| Lowest VOUT at the trimmed code over 1 uA and 1 mA at VIN 1.8 V and 3.6 V, settled readings, mismatch samples | 1.193 |  | 1.199 | V | at least 1.191 | 30 mismatch samples |
| Highest VOUT at the trimmed code over 1 uA and 1 mA at VIN 1.8 V and 3.6 V, settled readings, mismatch samples | 1.202 |  | 1.207 | V | at most 1.209 | 30 mismatch samples |

<!-- end of results table -->

## Output trim

TRIM[3:0] moves erramp's fb tap along a fine string of 16 taps around the untrimmed point, so a production test can take out erramp's offset, which sets most of VOUT's spread over mismatch. Code 1000 is the untrimmed ratio, and VOUT rises by about 4.8 mV for each code above it. PGOOD's thresholds do not move with the code. The sequencer samples TRIM when en_bias rises at each wake-up and holds it until the next one, so TRIM must be stable from before EN rises, and a new code takes effect only after EN has fallen and risen again. RST_N sets the held code to 1000.

VOUT against the code at tt (3.3 V, 27 C) and 1 mA, from the trim sweep of the clean-clone CI at commit 56983c7:

| Code | VOUT, V | Code | VOUT, V |
|---|---|---|---|
| 0000 | 1.1556 | 1000 | 1.1942 |
| 0001 | 1.1604 | 1001 | 1.1990 |
| 0010 | 1.1652 | 1010 | 1.2039 |
| 0011 | 1.1701 | 1011 | 1.2087 |
| 0100 | 1.1749 | 1100 | 1.2135 |
| 0101 | 1.1797 | 1101 | 1.2184 |
| 0110 | 1.1846 | 1110 | 1.2232 |
| 0111 | 1.1894 | 1111 | 1.2280 |

The same sweep at each corner, on the nominal devices (the rows ask for steps of 4.4 mV to 5.3 mV and 30 mV or more each side of code 1000):

| Corner | Least step, mV | Largest step, mV | 1111 above 1000, mV | 1000 above 0000, mV |
|---|---|---|---|---|
| tt | 4.81 | 4.83 | 33.8 | 38.6 |
| ss_cold | 4.64 | 4.81 | 33.7 | 38.3 |
| ff_hot | 4.85 | 4.86 | 34.0 | 38.8 |

### Trimmed accuracy

Over 30 fixed-seed mismatch samples at tt, each trimmed by the production procedure below (the trim bench of the clean-clone CI at commit 56983c7), VOUT at 1 uA and 1 mA and VIN 1.8 V and 3.6 V lies from 1.1928 V to 1.2070 V, inside the 1.191 V to 1.209 V (±0.75%) that the rows hold. Before the trim the middle of each sample's four readings lay from -11.4 mV to +6.7 mV from 1.2 V, and after it from -2.4 mV to +2.2 mV. The codes chosen run from 0111 to 1010. What is left is mostly each sample's own spread over its four readings, 5.1 mV to 10.8 mV (load and line regulation, and the part of the offset that moves with the load), which one code cannot take out, plus up to half a step.

### Setting the code in production test

1. Wake the regulator with TRIM at 1000 (VIN, VDDC, VREF at 0.6 V and CLK running, then EN high).
2. Read VOUT at 1 uA and at 1 mA, each at VIN 1.8 V and at VIN 3.6 V. The light-load state settles slowly: read 1 uA no sooner than 550 us after the wake-up and 280 us after a change of supply, as the trim bench does, which reads within 0.02 mV of later readings at tt. At 1 mA, 100 us is enough.
3. Take the middle of the four readings, halfway between the highest and the lowest.
4. Choose the code 1000 plus the number of 4.85 mV steps, rounded to the nearest whole step, by which that middle lies below 1.200 V, and clamp it to 0000 to 1111 (`trim/code.py` holds this rule with its tests).
5. Program the fuses, lower EN and raise it again so that the sequencer samples the new code, and verify that the four readings lie within 1.191 V to 1.209 V.

## Typical curves

The curves come from `make curves JOBS=6` at commit b2d657c, at tt (3.3 V, 27 C), with erramp and sdbuf_fb extracted and the other cells as schematics. That was before the output trim was built; at code 1000 the trim moved VOUT by under 0.05 mV and the loop's margin by under 0.4 degrees (runs/trim_cost.md), and the curves were not drawn again. `doc/curves.py` draws them from the tables in `build/curves`. The footnote of each plot names its run folder.

| Curve | Figures |
|---|---|
| Wake-up at 1 mA | EN to PGOOD 83.5 us, and 39.5 us on a re-wake after 30 us with EN low; VOUT peaks at 1.1938 V |
| Load step, 1 uA to 1 mA in 100 ns | undershoot 8.54 mV, the gated pg_raw that the sequencer samples stays at VDDC |
| Loop gain and phase, double injection | phase margin 86 deg at 1.08 kHz (1 uA), 79 deg at 6.36 kHz (10 uA), 67 deg at 31.7 kHz (100 uA), 66 deg at 58.3 kHz (300 uA), 72 deg at 99.9 kHz (1 mA) |
| Supply rejection at 1 mA | 59.5 dB at 1 kHz, 56.5 dB at 100 kHz, lowest 56.1 dB near 126 kHz |
| Load regulation | 6.4 mV/mA, from 1.2002 V at 1 uA to 1.1938 V at 1 mA |
| Line regulation, 1.8 V to 3.6 V | 1.14 mV/V at 1 mA, 0.42 mV/V at 1 uA |
| Current limit | 13.60 mA into a 10 ohm short after a wake-up, read 40 us to 60 us after the short begins; with the load falling slowly from 200 ohm to 2 ohm the current peaks at 20.9 mA near 0.69 V of VOUT and folds back to 13.9 mA |

The regulation points come from held loads and slow VIN ramps in one transient, not from a DC sweep. The load current plotted against VOUT in the overload run includes the output capacitor's current.

![Wake-up](curve_wake.png)

![Load step](curve_step.png)

![Loop gain and phase](curve_loop.png)

![Supply rejection](curve_psrr.png)

![Load and line regulation](curve_regulation.png)

![Current limit](curve_climit.png)

## Application circuit

Connect 470 nF with about 0.1 ohm ESR from VOUT to VSS, close to the macro. Any capacitor from 330 nF to 2.2 uF with 0.1 ohm ESR keeps at least 45 degrees of phase margin (Operating conditions). EN to PGOOD grows with the output capacitor, because the current limit charges it. The wake-up figures are taken with 470 nF. With 2.2 uF EN to PGOOD was 243 us at tt, 377 us at ss_cold and 191 us at ff_hot, over 200 us at tt and ss_cold (hand runs at commit 7ab6d02, runs/wake_ramp_and_capacitor.md). Drive VREF with 0.6 V through no more than about 10 kohm; the input is MOS gates and a 12 um by 12 um MIM capacitor inside pgcomp. EN, RST_N and CLK come from the VDDC domain. PGOOD is a registered VDDC-level output for the SoC's power manager.

## Layout

erramp, sdbuf_fb and the divider with its trim switches are drawn by the Magic scripts in layout/, signed off alone with zero DRC errors and an LVS match, and simulated extracted in every bench. The other four cells, the top level and the sequencer's placement next to the macro are not drawn.

| Block | Area |
|---|---|
| erramp | 10665 um2 |
| sdbuf_fb | 12745 um2 |
| divider | 15375 um2 |

![erramp layout](erramp_layout.png)

![sdbuf_fb layout](sdbuf_fb_layout.png)

![divider layout](divider_layout.png)

The sequencer goes through the stock OpenROAD flow on sg13g2_stdcell at the slow and fast corners with a 5% derate, with no routing violation and a worst slack of 0.30 ns (slow) and 0.13 ns (fast), both hold.

## Not met, and not run

- With VIN rising to its level in 20 us, as the benches ramp it, no HV gate holds more than 3.3 V to its physical source at the three corners, the kit's rule (2.94 V at most, at tt). Hand runs with a 10 us ramp stay under it at the three corners too (2.96 V at most, at tt). A faster ramp raises the voltage on lshv's latch cascode M28, whose gate lags the ramp. At ss, -20 C, 3.6 V (the ss_cold_3v6 crossing) M28 holds 3.21 V with the 20 us ramp and 3.34 V with a 10 us ramp, and sdbuf_fb's X0 reaches 3.3045 V with either ramp as erramp's output rises during the wake-up (runs/crossings.md, runs/wake_ramp_and_capacitor.md). Ramps faster than 10 us and slower than 20 us were not run. No LV gate holds more than 1.35 V, against the kit's 1.5 V, at the corners and at the crossings. Counted from gate to drain, off devices with VIN between gate and drain reach 3.64 V at 3.6 V of VIN, and the project's rows that count the drain stay unmet (runs/gate_stress.md).
- The loop over mismatch is met at the three corners: over 30 samples every loop gain is positive at DC and the least margin is 52.8 degrees at tt, 300 uA (clean-clone CI at commit 56983c7). Other draws can fall below 45 degrees, and at ss, -20 C, 3.6 V and 300 uA a draw was seen whose loop gain is negative at DC. Of 210 other draws there, 12 kept less than 45 degrees and one had a negative loop gain at DC, while CI's 30 samples kept 46.3 degrees or more. 120 other draws at tt and ss_cold kept 46.3 degrees or more (hand runs at commit 7ab6d02, runs/loop_mismatch.md). It was run at all five loads by hand (runs/loop_mismatch.md), and with the shunt at half its size, which the shunt's sizing rule asks to hold 45 degrees, it kept 45.8 degrees (runs/shunt_half_size.md); both hand runs were made on the circuit before the trim. The other crossings, ff_hot, 100 uA at tt and at ss_cold_3v6, and the other three loads were not run on other draws.
- Load and line regulation together span 9.6 mV at ff_hot against the 10 mV that the accuracy budget gives them, so VOUT over mismatch stays inside 1.164 V to 1.236 V with 17 mV or more to spare in the runs made (tt in CI, ss_cold and ff_hot in runs/corner_mismatch.md).
- No noise analysis, no ESD, no layout of the top level or of the four undrawn cells, and no post-layout resistance (the extraction is capacitance only) were run.
- CI runs the trim over mismatch at tt, as a production test would set it. Hand runs at ss_cold and ff_hot, trimmed there or with the code chosen at tt, kept every sample between 1.1922 V and 1.2080 V on the circuit that CI signs off (runs/trim_corners.md). Temperatures between the corners were not run. The aim of ±0.5% (1.194 V to 1.206 V) after the trim was not reached: 10 of the 30 samples in the clean-clone CI at commit 56983c7 have a reading outside it, because a sample's four readings alone spread up to 10.8 mV.
- Every VOUT figure comes from runs whose simulator options put 100 Gohm from every node to ground (`rshunt=1e11`), which draws a few picoamps from each divider node and reads VOUT about 0.8 mV higher than the circuit without it (runs/trim_cost.md).
- The curves were drawn at tt only, not at the other corners or over mismatch.
- Load transients other than 1 uA to 1 mA in 100 ns, output capacitors other than 470 nF with 0.1 ohm (330 nF and 2.2 uF in the loop bench, and 2.2 uF in hand runs of the wake-up), VIN ramps other than 20 us (10 us in hand runs of the wake-up), and VREF sources other than 0.6 V through 10 kohm were not run.
