# Comparator input offset

The offset is bb_ip - bb_in at which the decision turns, found by bisection to 2 uV with the pins driven from 50 ohm at 0.85 V.

This record was made by `make mismatch_comparator`, with seeds 1 to 30 at each corner.

| Command | CPU |
|---|---|
| `signoff sim bench/mismatch.toml comparator_offset --corner tt --samples 30 -j 2 --out build/mismatch_work/comparator_offset/tt` | 279 s |
| `signoff sim bench/mismatch.toml comparator_offset --corner ss_cold --samples 30 -j 2 --out build/mismatch_work/comparator_offset/ss_cold` | 272 s |

## Statistics

| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| comparator_offset | tt | 30 | 0.03614 | 1.081 | 3.243 | -2.072 | 2.193 | mV |
| comparator_offset | ss_cold | 30 | 0.05789 | 1.071 | 3.213 | -2.056 | 2.26 | mV |

## Every seed

| Seed | comparator_offset tt (mV) | comparator_offset ss_cold (mV) |
|---|---|---|
| 1 | -0.99 | -0.99 |
| 2 | 0.447 | 0.408 |
| 3 | 0.6502 | 0.5681 |
| 4 | -0.615 | -0.6073 |
| 5 | -1.552 | -1.459 |
| 6 | 0.7361 | 0.697 |
| 7 | 0.6111 | 0.5994 |
| 8 | 0.2752 | 0.3455 |
| 9 | 1.334 | 1.271 |
| 10 | 0.6423 | 0.6892 |
| 11 | -2.072 | -2.056 |
| 12 | 0.1932 | 0.2869 |
| 13 | -1.689 | -1.67 |
| 14 | 2.193 | 2.26 |
| 15 | 0.09157 | -0.03296 |
| 16 | -0.3729 | -0.3338 |
| 17 | 0.9197 | 0.9509 |
| 18 | 2.115 | 2.053 |
| 19 | 0.1111 | 0.2009 |
| 20 | 0.6775 | 0.7127 |
| 21 | 0.4002 | 0.4314 |
| 22 | -1.4 | -1.33 |
| 23 | 0.2087 | 0.2908 |
| 24 | 0.2127 | 0.2673 |
| 25 | 0.9939 | 1.08 |
| 26 | 1.013 | 1.041 |
| 27 | -1.025 | -1.025 |
| 28 | -1.158 | -1.154 |
| 29 | -0.7478 | -0.6892 |
| 30 | -1.119 | -1.068 |
