# Trimmed VOUT at the extreme corners

The rows `trimmed_vout_low` and `trimmed_vout_high` run their 30 samples at tt, where a production test makes the trim. These hand runs at commit c861bb2 check that the trimmed VOUT still holds 1.191 V to 1.209 V at ss_cold and ff_hot, with the divider, erramp and sdbuf_fb extracted.

The first run trims at the corner itself: `signoff sim signoff/carrierrail.toml trim --corner ss_cold,ff_hot --samples 30`. The second keeps the code that the clean-clone CI at commit 380e1d2 chose at tt for each sample number. It reruns `python3 -m trim.bench --code N` in a copy of each run folder of the first run, with the same header (and so the same seed) and netlist. Signoff draws mismatch per instance in deck order, and the deck is the same at every corner. The run was not made to confirm that one seed number gives the same draw at two corners.

| Corner | Code from | Lowest trimmed VOUT, V | Highest trimmed VOUT, V | Middle after the trim, mV |
|---|---|---|---|---|
| tt (CI at 380e1d2) | tt | 1.1934 | 1.2069 | -2.3 to +2.3 |
| ss_cold | ss_cold | 1.1934 | 1.2068 | -2.4 to +2.3 |
| ss_cold | tt | 1.1934 | 1.2068 | -2.1 to +2.9 |
| ff_hot | ff_hot | 1.1930 | 1.2074 | -2.2 to +2.4 |
| ff_hot | tt | 1.1926 | 1.2073 | -2.7 to +2.0 |

Every sample stays inside 1.191 V to 1.209 V at both corners, with either code. At ff_hot the window is 0.4 mV to 0.8 mV wider than at tt, because the spread of load and line regulation is larger there. Temperatures between the corners, and a trim at tt verified at a crossing of the ranges, were not run.

## After the LV gate-stress change

The divider's redrawn trim lines changed the order of its extracted devices, and so the mismatch draw of each sample number. At commit faf7fce, the circuit that CI signs off, `signoff sim signoff/carrierrail.toml trim --corner ss_cold,ff_hot --samples 30` trimmed each sample at its own corner. `python3 -m trim.bench --code N` then verified each sample at the code that the clean-clone CI at commit b2fab18 chose at tt, in a copy of its run folder with the same header and netlist.

| Corner | Code from | Lowest trimmed VOUT, V | Highest trimmed VOUT, V | Middle after the trim, mV |
|---|---|---|---|---|
| tt (CI at b2fab18) | tt | 1.1928 | 1.2070 | -2.4 to +2.2 |
| ss_cold | ss_cold | 1.1927 | 1.2069 | -2.5 to +2.3 |
| ss_cold | tt | 1.1927 | 1.2069 | -2.3 to +2.5 |
| ff_hot | ff_hot | 1.1924 | 1.2080 | -2.3 to +2.6 |
| ff_hot | tt | 1.1922 | 1.2074 | -2.7 to +1.8 |

Every sample stays inside 1.191 V to 1.209 V at the three corners, with either code. At ss_cold, sample 20 stopped in both forms with "timestep too small" at node vref, 17.0 us into the VIN ramp and before en_bias, and nothing in the circuit moves there (vref stays within 0.6000054 V to 0.6000061 V from 16.5 us to 17.5 us in a run of the same deck with a 10 ns print step). Its figures in the table come from the same bench with the print step of `trim/points.sp` at 50 ns in place of 100 ns, in a scratch copy of the project. That bench chose code 1000, the tt code, and read 1.1936 V to 1.2019 V. Sample 1 at ss_cold reads the same with either print step, to 0.1 uV.
