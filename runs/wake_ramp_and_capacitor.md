# Wake-up with a faster VIN ramp and with 2.2 uF

Hand runs at commit 7ab6d02 on two scratch copies of `benches/wake.sp`, which are not committed. Each copy names the project's include files by their full path and otherwise differs from the bench only as given below. A scratch configuration includes `crossings/carrierrail.toml` and adds the two copies as benches with `post = "python3 -m measure.post wake"`, so every figure is the wake bench's own. erramp, sdbuf_fb and the divider are their extracted layouts (capacitance only), the other cells their schematics, and the devices are nominal. The figure of each named device comes from `measure.stress.gate_stress` with `physical=True` on the run's stress.data.

## VIN ramp

The copy `wake_vin10` ramps VIN with `pwl(0 0 10u {vdd})` in place of `pwl(0 0 20u {vdd})`. It was run by `signoff sim CONFIG wake_vin10 --corner C` at ss_cold_3v6 (ss, -20 C, 3.6 V, VDDC 1.08 V), tt, ss_cold and ff_hot. The bench's own 20 us ramp at ss_cold_3v6 is the nominal run of `signoff sim crossings/carrierrail.toml wake --corner ss_cold_3v6`. The mismatch samples that the command went on to run were stopped.

| Corner | VIN ramp | Largest HV gate voltage to the physical source | lshv's M28 in each level shifter |
|---|---|---|---|
| ss_cold_3v6 | 20 us | 3.3045 V, sdbuf_fb's X0 (gate ea_out, source det), 49.7 us | 3.2137 V and 3.2136 V, at 20.0 us |
| ss_cold_3v6 | 10 us | 3.3372 V, lshv's M28 (gate vlo, source q_b), 10.0 us | 3.3372 V and 3.3370 V, at 10.0 us |
| tt | 10 us | 2.9625 V, lshv's M28, 10.0 us | 2.9625 V and 2.9624 V |
| ss_cold | 10 us | 1.8441 V, lshv's M28 (source r_b), 266.0 us | 1.8441 V and 1.8337 V |
| ff_hot | 10 us | 2.9327 V, sdbuf_fb's X0, 48.4 us | 2.6191 V and 2.6190 V |

M28 is lshv's latch cascode. Its gate vlo sits four diode drops below VIN, held by a 200 fF MIM capacitor to VSS and pulled up only through the diode chain, so vlo lags the ramp while q_b follows VIN. The gap is largest at the end of the ramp, and it grew from 3.21 V to 3.34 V at ss_cold_3v6 when the ramp went from 20 us to 10 us. X0's figure comes 25 us after EN, as erramp's output rises, and the ramp does not move it (3.3046 V with 10 us). At the three corners the 10 us ramp keeps every HV gate under 3.3 V to its physical source. Ramps faster than 10 us and slower than 20 us were not run.

## Output capacitor

The copy `wake_c2u2` loads VOUT with `cload vout esr 2.2u` in place of 470n, holds EN high to the end of the run (`ten0=600u ten2=630u`), runs to 560 us (`.tran 50n 560u`) and reads vout_v from 540 us to 550 us. It was run by `signoff sim CONFIG wake_c2u2 --corner C` at tt, ss_cold and ff_hot, at 1 mA with 0.1 ohm of ESR.

| Corner | EN to PGOOD, 470 nF (clean-clone CI at commit 56983c7) | EN to PGOOD, 2.2 uF | VOUT peak, 2.2 uF | VOUT 540 us to 550 us, 2.2 uF |
|---|---|---|---|---|
| tt | 83.5 us | 243.0 us | 1.1943 V | 1.1942 V |
| ss_cold | 114.0 us | 377.0 us | 1.1931 V | 1.1931 V |
| ff_hot | 71.5 us | 190.5 us | 1.1938 V | 1.1938 V |

The wake-up is the current limit charging the output capacitor, and the sequencer's fixed counts (en_loop 32 cycles after en_bias, PGOOD after 32 cycles of the comparator) do not change. The extra 1.73 uF adds 160 us at tt, 263 us at ss_cold and 119 us at ff_hot, which is 1.73 uF times 1.14 V over 12.4 mA, 7.5 mA and 16.6 mA, about the current limit (13.6 mA, 8.6 mA and 17.9 mA at 0.1 V in that CI) less the 1 mA load. With 2.2 uF EN to PGOOD is over 200 us at tt and ss_cold.
