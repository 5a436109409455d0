# Model calibration over seeds

Each seed's parameters come from a parameter run of the whole receiver; the model then calibrates with the unchanged logic. The residual is the worse of I and Q after trim.

This record was made by `make mismatch_calibration`, with seeds 1 to 12 at each corner.

| Command | CPU |
|---|---|
| `signoff sim bench/mismatch.toml calibration --corner tt --samples 12 -j 4 --out build/mismatch_work/calibration/tt` | 1075 s |
| `signoff sim bench/mismatch.toml calibration --corner ss_hot --samples 12 -j 4 --out build/mismatch_work/calibration/ss_hot` | 912 s |
| `signoff sim bench/mismatch.toml calibration --corner ss_cold --samples 12 -j 4 --out build/mismatch_work/calibration/ss_cold` | 950 s |
| `signoff sim bench/mismatch.toml calibration --corner ff_cold --samples 12 -j 4 --out build/mismatch_work/calibration/ff_cold` | 1260 s |

## Statistics

| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| offset_residual | tt | 12 | 1.508 | 0.7856 | 2.357 | 0.2111 | 3.347 | mV |
| dac_range | tt | 12 | 82.74 | 0.8494 | 2.548 | 80.96 | 83.76 | mV |
| calibration_time | tt | 12 | 41 | 0 | 0 | 41 | 41 | us |
| offset_residual | ss_hot | 12 | 1.611 | 0.6539 | 1.962 | 0.5529 | 2.503 | mV |
| dac_range | ss_hot | 12 | 95.25 | 0.8467 | 2.54 | 93.46 | 96.2 | mV |
| calibration_time | ss_hot | 12 | 41 | 0 | 0 | 41 | 41 | us |
| offset_residual | ss_cold | 12 | 1.414 | 0.7601 | 2.28 | 0.2302 | 2.64 | mV |
| dac_range | ss_cold | 12 | 67.37 | 0.8195 | 2.459 | 65.68 | 68.4 | mV |
| calibration_time | ss_cold | 12 | 41 | 0 | 0 | 41 | 41 | us |
| offset_residual | ff_cold | 12 | 1.31 | 0.5234 | 1.57 | 0.3034 | 2.082 | mV |
| dac_range | ff_cold | 12 | 72.72 | 0.8566 | 2.57 | 70.95 | 73.81 | mV |
| calibration_time | ff_cold | 12 | 41 | 0 | 0 | 41 | 41 | us |

## Every seed

| Seed | offset_residual tt (mV) | dac_range tt (mV) | calibration_time tt (us) | offset_residual ss_hot (mV) | dac_range ss_hot (mV) | calibration_time ss_hot (us) | offset_residual ss_cold (mV) | dac_range ss_cold (mV) | calibration_time ss_cold (us) | offset_residual ff_cold (mV) | dac_range ff_cold (mV) | calibration_time ff_cold (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.523 | 82.85 | 41 | 1.895 | 95.3 | 41 | 1.42 | 67.55 | 41 | 1.362 | 72.88 | 41 |
| 2 | 1.45 | 80.96 | 41 | 2.281 | 93.46 | 41 | 2.64 | 65.68 | 41 | 1.964 | 70.95 | 41 |
| 3 | 1.545 | 82.13 | 41 | 0.6866 | 94.65 | 41 | 0.9904 | 66.78 | 41 | 0.8343 | 72.1 | 41 |
| 4 | 1.271 | 82.3 | 41 | 1.723 | 94.83 | 41 | 0.2302 | 66.9 | 41 | 1.085 | 72.27 | 41 |
| 5 | 2.135 | 83.76 | 41 | 2.503 | 96.2 | 41 | 1.782 | 68.4 | 41 | 1.552 | 73.81 | 41 |
| 6 | 0.5167 | 83.29 | 41 | 1.74 | 95.81 | 41 | 1.091 | 67.9 | 41 | 0.3034 | 73.27 | 41 |
| 7 | 3.347 | 82.18 | 41 | 0.6608 | 94.71 | 41 | 2.191 | 66.85 | 41 | 2.082 | 72.15 | 41 |
| 8 | 1.387 | 82.43 | 41 | 1.878 | 94.95 | 41 | 0.4698 | 67.1 | 41 | 1.361 | 72.41 | 41 |
| 9 | 1.98 | 82.2 | 41 | 2.242 | 94.71 | 41 | 2.072 | 66.83 | 41 | 1.258 | 72.19 | 41 |
| 10 | 0.2111 | 83.68 | 41 | 0.5529 | 96.18 | 41 | 1.932 | 68.3 | 41 | 1.955 | 73.69 | 41 |
| 11 | 1.297 | 83.62 | 41 | 1.574 | 96.14 | 41 | 1.625 | 68.23 | 41 | 0.9888 | 73.6 | 41 |
| 12 | 1.429 | 83.44 | 41 | 1.595 | 96.02 | 41 | 0.5248 | 67.96 | 41 | 0.972 | 73.36 | 41 |
