# Mismatch at the extreme corners

`make corner-mismatch` runs the accuracy bench over 30 fixed-seed mismatch samples at ss_cold and ff_hot, and the wake bench over 30 samples at ss_cold, outside CI (CI runs mismatch at tt only). Both use crossings/carrierrail.toml, with erramp and sdbuf_fb extracted (capacitance only) and the other cells from their schematics. Every sample converged.

## Output accuracy

`signoff sim crossings/carrierrail.toml accuracy --corner ss_cold,ff_hot -j 4` at commit 1a8629e. Each sample is VOUT at 1 uA and then at 1 mA in one transient, at the corner's VIN (1.8 V at ss_cold, 3.6 V at ff_hot).

| Corner | Load | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| ss_cold | 1 uA | 1.1983 V | 5.79 mV | 1.1869 V | 1.2106 V |
| ss_cold | 1 mA | 1.1929 V | 8.66 mV | 1.1764 V | 1.2111 V |
| ff_hot | 1 uA | 1.1999 V | 5.82 mV | 1.1884 V | 1.2123 V |
| ff_hot | 1 mA | 1.1943 V | 8.10 mV | 1.1788 V | 1.2114 V |

Every sample lies inside the specification's 1.164 V to 1.236 V, so `vout_mismatch` holds at both corners. The project's `vout_sigma` target of 6 mV at 1 mA is missed at both, as at tt (runs/vout_sigma.md). The lowest sample, 1.1764 V at ss_cold, is 12.4 mV above the limit, about 1.4 sigma.

## Wake-up

`signoff sim crossings/carrierrail.toml wake --corner ss_cold -j 4` at commit d696d09. EN to PGOOD at 1 mA over 30 samples ran from 104.5 us to 145.0 us (mean 122.1 us, sigma 9.9 us) against the specification's 200 us, and the nominal run gave 121.0 us with VOUT peaking at 1.1958 V.
