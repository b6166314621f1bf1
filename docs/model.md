<!-- Written by model/report.py (make sweeps) from the runs named below; do not edit by hand. -->
# The model of errors and noise: results per corner

Runs of commit e244362: `signoff sim signoff/rudbias.toml model --corner C --out build/model_C` for
each corner (bench
`model`, benches/model_bench.py), then `python3 model/report.py` on their folders. Each run made its
own block runs (the drawn core and array as their C-only extractions, the start-up block and the
filters as schematics) and its own whole-circuit rejection (the same netlist, two passes, .ac). The
model's figures are the model's (model/rudbias_model.py on that run's params.json); the transistors'
are the whole circuit's on the extracted core and array.

## Supply rejection at 1 MHz (dB), model against transistors

| output | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| isnk50_0 | -51.02 | -51.37 | -43.86 | -44.04 | -43.42 | -43.37 |
| isnk50_1 | -51.31 | -51.63 | -44.19 | -44.36 | -43.27 | -43.22 |
| isnk50_2 | -52.39 | -52.71 | -44.93 | -45.11 | -43.26 | -43.20 |
| isnk50_3 | -51.99 | -52.24 | -44.95 | -45.13 | -42.95 | -42.90 |
| isnk100 | -50.67 | -50.98 | -43.98 | -44.15 | -42.94 | -42.94 |
| isrc50 | -33.95 | -33.84 | -33.50 | -33.43 | -34.62 | -34.48 |
| isrc20_0 | -33.70 | -33.61 | -33.14 | -33.09 | -34.46 | -34.34 |
| isrc20_1 | -34.22 | -34.10 | -33.85 | -33.76 | -34.82 | -34.67 |

## Figures per corner

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr_error_db: largest model - transistors over the outputs, 1 MHz (dB, at most 3) | 0.35 | 0.19 | 0.15 |
| model's worst rejection at 1 MHz (dB, row model_rejection: at most -26) | -33.70 | -33.14 | -34.46 |
| transistors' worst rejection at 1 MHz (dB) | -33.61 | -33.09 | -34.34 |
| model's DC line regulation, worst output (%/V) | 0.0126 | 0.0150 | 0.0322 |
| unit current sigma, NMOS / PMOS, from 100 fixed-seed samples each (%) | 0.246 / 0.311 | 0.302 / 0.385 | 0.185 / 0.247 |
| 2:1 pair: systematic (%), from the array block run's operating point | 0.0001 | 0.0000 | 0.0031 |
| 2:1 pair: sigma (%) | 0.212 | 0.261 | 0.162 |
| 2:1 pair: yield within 2 %, 1000 model samples, seed 1 (%) | 100.0 | 100.0 | 100.0 |
| ATEST replica against branch: worst sigma (%) | 0.258 | 0.317 | 0.194 |
| ATEST: yield with every code within 1 %, 1000 model samples, seed 1 (%) | 99.9 | 99.5 | 100.0 |
| noise of a 50 uA sink at 1 MHz (pA/rtHz) | 1.83 | 1.49 | 2.26 |
| isnk50_0: output conductance, regulated-cascode relation / array's measured Y_k,dd at 1 Hz (nS) | 0.0045 / 0.7801 | 0.0030 / 0.0218 | 0.0342 / 17.5448 |
| isrc50: output conductance, regulated-cascode relation / array's measured Y_k,dd at 1 Hz (nS) | 0.0004 / 0.0333 | 0.0003 / 0.0280 | 0.0013 / 0.1241 |
| run time of the bench (s, block runs and whole circuit) | 150 | 329 | 152 |

![rejection](rejection.png)

The plot draws, at each corner, the model's curve and the whole circuit's .ac curve for the
output whose transistor rejection at 1 MHz is worst (solid) and for ISNK50_0 (dashed); the
dotted line is the specification's limit of -26 dB, which holds at 1 MHz.

