## Production test through ATEST

**Limits per code** at the test's conditions (made up for the tests).

| code | output | typ at tt (uA) | least (uA), at | most (uA), at | low limit (uA) | high limit (uA) |
|---|---|---|---|---|---|---|
| 0..3 | ISNK50_0..3 | 5.000 | 4.500, lo | 5.500, hi | 4.0 | 6.0 |
| 4 | ISNK100 | 10.00 | 9.00, lo | 11.00, hi | 8.0 | 12.0 |
| 5 | ISRC50 | -5.000 | -4.500, lo | -5.500, hi | -6.0 | -4.0 |
| 6, 7 | ISRC20_0, ISRC20_1 | -2.000 | -1.800, lo | -2.200, hi | -2.4 | -1.6 |

**Ratio limits** between codes:

| ratio of readings | nominal | limits |
|---|---|---|
| codes 1, 2, 3 / code 0 | 1 | 0.98 to 1.02 |
| code 4 / code 0 | 2 | 1.96 to 2.04 |
| code 5 / code 4 | -0.5 | -0.51 to -0.49 |
| codes 6, 7 / code 5 | 0.4 | 0.392 to 0.408 |

**Spread per pair** of the made-up run:

| corner | code 0 (uA) | against tt (%) |
|---|---|---|
| tt | 5.000 | 0.0 |
| lo | 4.500 | -10.0 |
| hi | 5.5000 | +10.00 |
