# Mismatch at the extreme corners

`make corner-mismatch` runs the accuracy bench over 30 fixed-seed mismatch samples at ss_cold and ff_hot, and the wake bench over 30 samples at ss_cold, outside CI (CI runs the accuracy and wake mismatch at tt only). Both use crossings/carrierrail.toml, with erramp and sdbuf_fb extracted (capacitance only) and the other cells from their schematics. The run below is `make corner-mismatch JOBS=6` on the circuit of commit 7c16497 with the benches of commit 9f1ed27, whose accuracy bench reads 1 uA at 880 us to 900 us. Every sample converged.

## Output accuracy

Each sample is VOUT at 1 uA and then at 1 mA in one transient, at the corner's VIN (1.8 V at ss_cold, 3.6 V at ff_hot).

| Corner | Load | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| ss_cold | 1 uA | 1.1996 V | 3.60 mV | 1.1914 V | 1.2073 V |
| ss_cold | 1 mA | 1.1930 V | 5.16 mV | 1.1813 V | 1.2046 V |
| ff_hot | 1 uA | 1.2011 V | 3.63 mV | 1.1927 V | 1.2089 V |
| ff_hot | 1 mA | 1.1938 V | 4.34 mV | 1.1837 V | 1.2035 V |

Every sample lies inside the specification's 1.164 V to 1.236 V, so `vout_mismatch` holds at both corners, and the sigma at 1 mA meets the project's 6 mV of `vout_sigma` at both, as at tt. The lowest sample, 1.1813 V at ss_cold, is 17.3 mV above the limit.

## Wake-up

EN to PGOOD at 1 mA over 30 samples at ss_cold ran from 102.0 us to 130.5 us against the specification's 200 us, and the nominal run gave 114.0 us with VOUT peaking at 1.1925 V. VOUT at 1 mA, read at 225 us to 235 us of the run, ran from 1.1836 V to 1.2047 V.
