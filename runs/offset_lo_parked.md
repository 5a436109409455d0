# Baseband offset before trim, LO parked

Whole receiver at its operating point with the logic's reset outputs (mid-scale codes), RF quiet. The offset is bb_ip - bb_in.

This record was made by `make mismatch_offset_parked`, with seeds 1 to 30 at each corner.

| Command | CPU |
|---|---|
| `signoff sim bench/mismatch.toml offset_parked --corner tt --samples 30 -j 2 --out build/mismatch_work/offset_parked/tt` | 86 s |
| `signoff sim bench/mismatch.toml offset_parked --corner ss_hot --samples 30 -j 2 --out build/mismatch_work/offset_parked/ss_hot` | 87 s |

## Statistics

| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| offset_parked_i | tt | 30 | -0.5775 | 11.9 | 35.7 | -21.9 | 25.2 | mV |
| offset_parked_q | tt | 30 | -4.094 | 12.82 | 38.46 | -22.77 | 22.69 | mV |
| offset_parked_i and offset_parked_q | tt | 60 | -2.336 | 12.39 | 37.17 | -22.77 | 25.2 | mV |
| offset_parked_i | ss_hot | 30 | -0.6912 | 11.09 | 33.27 | -20.38 | 23.25 | mV |
| offset_parked_q | ss_hot | 30 | -4.005 | 12.02 | 36.06 | -21.42 | 21.27 | mV |
| offset_parked_i and offset_parked_q | ss_hot | 60 | -2.348 | 11.59 | 34.76 | -21.42 | 23.25 | mV |

## Against the DAC range

The spread is the magnitude of the mean plus 3 sigma, set against a DAC range of plus and minus 60 mV.

| Figure | Corner | Spread | Share of the range |
|---|---|---|---|
| offset_parked_i | tt | 36.27 mV | 60 % |
| offset_parked_q | tt | 42.56 mV | 71 % |
| offset_parked_i and offset_parked_q | tt | 39.51 mV | 66 % |
| offset_parked_i | ss_hot | 33.96 mV | 57 % |
| offset_parked_q | ss_hot | 40.07 mV | 67 % |
| offset_parked_i and offset_parked_q | ss_hot | 37.11 mV | 62 % |

## Every seed

| Seed | offset_parked_i tt (mV) | offset_parked_q tt (mV) | offset_parked_i ss_hot (mV) | offset_parked_q ss_hot (mV) |
|---|---|---|---|---|
| 1 | -19.28 | -18.36 | -18.04 | -17.1 |
| 2 | 9.493 | -12.15 | 8.959 | -11.64 |
| 3 | -2.217 | -14.2 | -2.404 | -12.76 |
| 4 | -8.131 | 4.233 | -7.906 | 3.639 |
| 5 | -12.03 | 1.251 | -11.82 | 1.451 |
| 6 | -1.377 | 10.41 | -1.544 | 9.384 |
| 7 | -1.864 | 11.17 | -1.864 | 9.907 |
| 8 | 25.2 | 17.61 | 23.25 | 16.54 |
| 9 | -5.322 | -13.33 | -5.084 | -13.23 |
| 10 | 7.144 | -11.7 | 6.309 | -11.17 |
| 11 | 12.52 | -2.163 | 11.35 | -2.248 |
| 12 | -13.94 | 1.706 | -12.82 | 1.425 |
| 13 | 4.46 | -8.19 | 4.26 | -8.374 |
| 14 | 15.47 | 0.14 | 14.3 | -0.1489 |
| 15 | 6.392 | 8.525 | 5.581 | 7.856 |
| 16 | 1.428 | -22.77 | 1.182 | -21.42 |
| 17 | -21.9 | 22.69 | -20.38 | 21.27 |
| 18 | -5.751 | -9.797 | -5.621 | -9.387 |
| 19 | -19.52 | 1.436 | -18.21 | 0.892 |
| 20 | 10.45 | 19.92 | 10.06 | 18.54 |
| 21 | 4.104 | -20.26 | 3.58 | -19.05 |
| 22 | -7.387 | -19.96 | -6.891 | -18.96 |
| 23 | 4.238 | -13.88 | 4.215 | -13.03 |
| 24 | -0.763 | -4.554 | -0.8606 | -4.421 |
| 25 | -5.194 | -19.59 | -5.374 | -18.3 |
| 26 | 23.82 | 3.288 | 21.99 | 3.038 |
| 27 | -7.902 | -12.28 | -7.677 | -11.73 |
| 28 | 6.617 | 5.604 | 5.949 | 5.464 |
| 29 | 0.4279 | -18.86 | 0.299 | -18.13 |
| 30 | -16.5 | -8.764 | -15.52 | -8.461 |
