# Power-up enables over mismatch

The power-up bench (`benches/powerup.sp`, figures by `python3 -m measure.post powerup`) was run once at ff_hot (ff, 3.6 V, 85 C, fast passives) on the nominal devices and on 10 fixed-seed mismatch samples, with the circuit of commit 7c16497. The command was `signoff sim signoff/carrierrail.toml powerup --corner ff_hot --samples 10 -j 3`, run in a clean clone after `make all`. erramp and sdbuf_fb are their extracted layouts (capacitance only), and ibias, passdev, divider, pgcomp, lshv and the sequencer's standard cells are schematics. Sample N is drawn with seed N, so a sample number names a draw only within this bench and this circuit. The tt and ss_cold corners were not run over mismatch.

## Results

Each figure is given for VIN before VDDC, then for VDDC lost while running. For t_en_to_pgood_us and vout_v, the second value is the wake-up with VDDC and EN up before VIN. All figures are from the run named above.

| Run | en_p_gap_v, V | vout_off_v, mV | ivin_off_ua | t_en_to_pgood_us | vout_v, V |
|---|---|---|---|---|---|
| nominal | 1.9711, 0.9120 | 0.0021, 1.9377 | 0.0422, 0.0401 | 71.5, 77.5 | 1.1935, 1.1935 |
| sample 1 | 1.9629, 0.9226 | 0.0022, 1.9372 | 0.0424, 0.0406 | 68.1, 74.6 | 1.1877, 1.1877 |
| sample 2 | 1.9675, 0.9170 | 0.0021, 1.9371 | 0.0423, 0.0405 | 76.0, 82.0 | 1.1960, 1.1960 |
| sample 3 | 1.9736, 0.9168 | 0.0021, 1.9339 | 0.0422, 0.0401 | 68.1, 75.0 | 1.1951, 1.1951 |
| sample 4 | 1.9719, 0.9076 | 0.0021, 1.9348 | 0.0423, 0.0404 | 70.6, 77.0 | 1.1924, 1.1924 |
| sample 5 | 1.9701, 0.9115 | 0.0021, 1.9367 | 0.0425, 0.0405 | 70.5, 77.1 | 1.1957, 1.1957 |
| sample 6 | 1.9743, 0.9228 | 0.0021, 1.9380 | 0.0418, 0.0399 | 70.5, 77.0 | 1.2036, 1.2036 |
| sample 7 | 1.9734, 0.9082 | 0.0021, 1.9343 | 0.0428, 0.0409 | 70.1, 76.5 | 1.1948, 1.1948 |
| sample 8 | 1.9700, 0.9204 | 0.0021, 1.9381 | 0.0424, 0.0404 | 69.6, 76.0 | 1.2049, 1.2049 |
| sample 9 | 1.9641, 0.9125 | 0.0022, 1.9342 | 0.0422, 0.0407 | 70.1, 76.6 | 1.1906, 1.1906 |
| sample 10 | 1.9632, 0.9174 | 0.0021, 1.9377 | 0.0420, 0.0401 | 70.6, 77.0 | 1.1873, 1.1873 |

No sample reads en_p_gap_v below 0.9 V. The least gate drive is 0.9076 V in sample 4, 7.6 mV above the limit, against 0.9120 V (12 mV of margin) on the nominal devices. In every run the least value comes with VDDC lost, as VIN is removed and falls through 1.80 V to 1.82 V at 909.9 us to 910.0 us, where en_bias_p is the higher enable (0.886 V to 0.904 V, with en_loop_p at 0.860 V to 0.873 V). Every other power-up row holds in all eleven runs.

The nominal figure reads 0.9120 V here against the 0.918 V of the last CI, which ran an earlier commit. The difference was not traced. Since no sample missed, lshv was not changed and no fix was simulated.
