# Offset DAC step and range

The step is the largest output step between adjacent codes, and the range the smaller of the two full-scale steps from mid-scale.

This record was made by `make mismatch_dac`, with seeds 1 to 30 at each corner.

| Command | CPU |
|---|---|
| `signoff sim bench/mismatch.toml dac --corner ss_cold --samples 30 -j 2 --out build/mismatch_work/dac/ss_cold` | 361 s |
| `signoff sim bench/mismatch.toml dac --corner ss_hot --samples 30 -j 2 --out build/mismatch_work/dac/ss_hot` | 282 s |

## Statistics

| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| dac_step_mismatch | ss_cold | 30 | 2.061 | 0.04525 | 0.1358 | 1.981 | 2.18 | mV |
| dac_range_mismatch | ss_cold | 30 | 62.96 | 0.8269 | 2.481 | 61.21 | 64.4 | mV |
| dac_step_mismatch | ss_hot | 30 | 2.848 | 0.04243 | 0.1273 | 2.774 | 2.954 | mV |
| dac_range_mismatch | ss_hot | 30 | 87.57 | 0.7901 | 2.37 | 85.91 | 89.14 | mV |

## Every seed

| Seed | dac_step_mismatch ss_cold (mV) | dac_range_mismatch ss_cold (mV) | dac_step_mismatch ss_hot (mV) | dac_range_mismatch ss_hot (mV) |
|---|---|---|---|---|
| 1 | 2.18 | 64.06 | 2.954 | 88.54 |
| 2 | 2.043 | 62.56 | 2.829 | 87.22 |
| 3 | 2.03 | 62.41 | 2.822 | 87.14 |
| 4 | 2.032 | 62.11 | 2.821 | 86.81 |
| 5 | 2.025 | 62.11 | 2.816 | 86.82 |
| 6 | 2.053 | 63.27 | 2.842 | 87.76 |
| 7 | 2.015 | 62.43 | 2.805 | 87.06 |
| 8 | 2.046 | 63.22 | 2.833 | 87.83 |
| 9 | 2.021 | 61.87 | 2.821 | 86.68 |
| 10 | 2.062 | 63.6 | 2.851 | 88.27 |
| 11 | 2.122 | 62.65 | 2.908 | 87.27 |
| 12 | 2.08 | 62.75 | 2.858 | 87.17 |
| 13 | 2.034 | 62.78 | 2.825 | 87.61 |
| 14 | 1.981 | 61.21 | 2.774 | 85.91 |
| 15 | 2.083 | 62.76 | 2.877 | 87.36 |
| 16 | 2.076 | 63.79 | 2.851 | 88.42 |
| 17 | 2.043 | 63.03 | 2.836 | 87.77 |
| 18 | 2.081 | 64.35 | 2.867 | 88.89 |
| 19 | 2.14 | 64.4 | 2.934 | 89.14 |
| 20 | 2.002 | 61.49 | 2.787 | 86.17 |
| 21 | 2.057 | 62.87 | 2.846 | 87.44 |
| 22 | 2.008 | 61.95 | 2.798 | 86.61 |
| 23 | 2.036 | 63.13 | 2.831 | 87.66 |
| 24 | 2.151 | 64.35 | 2.942 | 88.96 |
| 25 | 2.117 | 63.68 | 2.874 | 88.21 |
| 26 | 2.054 | 62.99 | 2.849 | 87.49 |
| 27 | 2.062 | 62.68 | 2.839 | 87.28 |
| 28 | 2.075 | 62.96 | 2.847 | 87.35 |
| 29 | 2.053 | 63.43 | 2.833 | 87.77 |
| 30 | 2.081 | 63.81 | 2.867 | 88.4 |
