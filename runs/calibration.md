# Model calibration over seeds

Each seed's parameters come from a parameter run of the whole receiver; the model then calibrates with the unchanged logic. The residual is the worse of I and Q after trim, and the DAC range is taken with the settled resistance, each load in parallel with the node's output resistance from the parameter run's pin step. The ss_cold sweep of the same run is missing: its seed 9 stopped with 'timestep too small' at 110 ns in the parameter run's comparator strobes, where that seed's I mixer carried 34 uA against 56 uA with typical devices, and signoff then wrote no per-seed values for that corner.

This record was made by `make mismatch_calibration`, with seeds 1 to 12 at each corner.

| Command | CPU |
|---|---|
| `signoff sim bench/mismatch.toml calibration --corner tt --samples 12 -j 3 --out build/mismatch_work/calibration/tt` | 1359 s |
| `signoff sim bench/mismatch.toml calibration --corner ss_hot --samples 12 -j 3 --out build/mismatch_work/calibration/ss_hot` | 1427 s |
| `signoff sim bench/mismatch.toml calibration --corner ff_cold --samples 12 -j 3 --out build/mismatch_work/calibration/ff_cold` | 1615 s |

## Statistics

| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| offset_residual | tt | 12 | 1.493 | 0.8335 | 2.501 | 0.4069 | 2.562 | mV |
| dac_range | tt | 12 | 76.94 | 1.059 | 3.177 | 74.71 | 78.65 | mV |
| calibration_time | tt | 12 | 41 | 0 | 0 | 41 | 41 | us |
| offset_residual | ss_hot | 12 | 1.388 | 0.7133 | 2.14 | 0.2234 | 2.711 | mV |
| dac_range | ss_hot | 12 | 84.07 | 1.473 | 4.42 | 82.01 | 87.6 | mV |
| calibration_time | ss_hot | 12 | 41 | 0 | 0 | 41 | 41 | us |
| offset_residual | ff_cold | 12 | 1.837 | 1.063 | 3.19 | 0.2854 | 3.465 | mV |
| dac_range | ff_cold | 12 | 69.75 | 2.042 | 6.125 | 66.96 | 72.71 | mV |
| calibration_time | ff_cold | 12 | 41 | 0 | 0 | 41 | 41 | us |

## Every seed

| Seed | offset_residual tt (mV) | dac_range tt (mV) | calibration_time tt (us) | offset_residual ss_hot (mV) | dac_range ss_hot (mV) | calibration_time ss_hot (us) | offset_residual ff_cold (mV) | dac_range ff_cold (mV) | calibration_time ff_cold (us) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.215 | 77.95 | 41 | 0.2234 | 83.17 | 41 | 0.2854 | 66.96 | 41 |
| 2 | 2.256 | 76.04 | 41 | 1.936 | 83.57 | 41 | 2.544 | 71.07 | 41 |
| 3 | 1.971 | 77.37 | 41 | 2.052 | 85.13 | 41 | 1.865 | 70.71 | 41 |
| 4 | 0.8527 | 74.71 | 41 | 0.6075 | 82.01 | 41 | 3.096 | 67.25 | 41 |
| 5 | 0.4069 | 78.65 | 41 | 0.5864 | 85.02 | 41 | 0.5059 | 72.71 | 41 |
| 6 | 2.558 | 77.57 | 41 | 0.9022 | 84.11 | 41 | 2.484 | 71.71 | 41 |
| 7 | 1.317 | 77.16 | 41 | 1.724 | 83.85 | 41 | 3.465 | 71.1 | 41 |
| 8 | 2.32 | 76.85 | 41 | 2.711 | 84.46 | 41 | 1.907 | 70.68 | 41 |
| 9 | 0.4239 | 76.82 | 41 | 1.635 | 83.23 | 41 | 1.596 | 67.04 | 41 |
| 10 | 2.562 | 77.53 | 41 | 1.364 | 87.6 | 41 | 2.575 | 70.92 | 41 |
| 11 | 1.553 | 75.68 | 41 | 1.653 | 84.31 | 41 | 1.398 | 67.53 | 41 |
| 12 | 0.4803 | 77.01 | 41 | 1.262 | 82.3 | 41 | 0.3194 | 69.3 | 41 |
