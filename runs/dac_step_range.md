# Offset DAC step and range

The step is the largest output step between adjacent codes, and the range the smaller of the two full-scale steps from mid-scale.

This record was made by `make mismatch_dac`, with seeds 1 to 30 at each corner.

| Command | CPU |
|---|---|
| `signoff sim bench/mismatch.toml dac --corner ss_cold --samples 30 -j 2 --out build/mismatch_work/dac/ss_cold` | 489 s |
| `signoff sim bench/mismatch.toml dac --corner ss_hot --samples 30 -j 2 --out build/mismatch_work/dac/ss_hot` | 364 s |

## Statistics

| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| dac_step_mismatch | ss_cold | 30 | 1.976 | 0.04282 | 0.1285 | 1.9 | 2.088 | mV |
| dac_range_mismatch | ss_cold | 30 | 60.38 | 0.7885 | 2.365 | 58.71 | 61.72 | mV |
| dac_step_mismatch | ss_hot | 30 | 2.606 | 0.03837 | 0.1151 | 2.538 | 2.701 | mV |
| dac_range_mismatch | ss_hot | 30 | 80.14 | 0.7171 | 2.151 | 78.63 | 81.52 | mV |

## Every seed

| Seed | dac_step_mismatch ss_cold (mV) | dac_range_mismatch ss_cold (mV) | dac_step_mismatch ss_hot (mV) | dac_range_mismatch ss_hot (mV) |
|---|---|---|---|---|
| 1 | 2.088 | 61.43 | 2.701 | 81.02 |
| 2 | 1.959 | 60.01 | 2.59 | 79.85 |
| 3 | 1.946 | 59.85 | 2.582 | 79.75 |
| 4 | 1.948 | 59.57 | 2.581 | 79.44 |
| 5 | 1.942 | 59.58 | 2.577 | 79.46 |
| 6 | 1.968 | 60.67 | 2.601 | 80.32 |
| 7 | 1.932 | 59.86 | 2.566 | 79.66 |
| 8 | 1.962 | 60.63 | 2.594 | 80.4 |
| 9 | 1.937 | 59.29 | 2.579 | 79.26 |
| 10 | 1.977 | 60.97 | 2.608 | 80.75 |
| 11 | 2.033 | 60.08 | 2.66 | 79.87 |
| 12 | 1.995 | 60.23 | 2.618 | 79.87 |
| 13 | 1.95 | 60.19 | 2.584 | 80.15 |
| 14 | 1.9 | 58.71 | 2.538 | 78.63 |
| 15 | 1.998 | 60.21 | 2.633 | 79.98 |
| 16 | 1.99 | 61.17 | 2.608 | 80.91 |
| 17 | 1.958 | 60.43 | 2.594 | 80.3 |
| 18 | 1.996 | 61.71 | 2.624 | 81.35 |
| 19 | 2.05 | 61.72 | 2.683 | 81.52 |
| 20 | 1.92 | 58.97 | 2.55 | 78.86 |
| 21 | 1.972 | 60.3 | 2.604 | 80.04 |
| 22 | 1.926 | 59.44 | 2.562 | 79.31 |
| 23 | 1.953 | 60.54 | 2.592 | 80.24 |
| 24 | 2.062 | 61.72 | 2.693 | 81.44 |
| 25 | 2.028 | 61.06 | 2.628 | 80.71 |
| 26 | 1.97 | 60.4 | 2.607 | 80.06 |
| 27 | 1.977 | 60.15 | 2.599 | 79.93 |
| 28 | 1.99 | 60.41 | 2.606 | 80 |
| 29 | 1.97 | 60.86 | 2.595 | 80.4 |
| 30 | 1.995 | 61.17 | 2.622 | 80.87 |
