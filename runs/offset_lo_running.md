# Baseband offset before trim, LO running

Whole receiver with the logic held in reset (mid-scale codes), RF quiet. The offset is bb_ip - bb_in from the load-node currents over 16 periods of the divided LO, each side times its own resistance.

This record was made by `make mismatch_offset_running`, with seeds 1 to 30 at each corner.

| Command | CPU |
|---|---|
| `signoff sim bench/mismatch.toml offset_running --corner tt --samples 30 -j 3 --out build/mismatch_work/offset_running/tt` | 3294 s |
| `signoff sim bench/mismatch.toml offset_running --corner ss_hot --samples 30 -j 3 --out build/mismatch_work/offset_running/ss_hot` | 3154 s |
| `signoff sim bench/mismatch.toml offset_running --corner ss_cold --samples 30 -j 3 --out build/mismatch_work/offset_running/ss_cold` | 3545 s |
| `signoff sim bench/mismatch.toml offset_running --corner ff_cold --samples 30 -j 3 --out build/mismatch_work/offset_running/ff_cold` | 5110 s |

## Statistics

| Figure | Corner | Seeds | Mean | Sigma | 3 sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| offset_running_i | tt | 30 | -6.222 | 2.647 | 7.941 | -10.39 | -0.06764 | mV |
| offset_running_q | tt | 30 | -7.324 | 3.553 | 10.66 | -13.37 | -0.6544 | mV |
| offset_running_i and offset_running_q | tt | 60 | -6.773 | 3.155 | 9.466 | -13.37 | -0.06764 | mV |
| offset_running_i | ss_hot | 30 | -9.185 | 2.902 | 8.705 | -13.83 | -2.406 | mV |
| offset_running_q | ss_hot | 30 | -10.75 | 3.951 | 11.85 | -16.85 | -3.107 | mV |
| offset_running_i and offset_running_q | ss_hot | 60 | -9.969 | 3.526 | 10.58 | -16.85 | -2.406 | mV |
| offset_running_i | ss_cold | 30 | -4.398 | 3.455 | 10.37 | -9.55 | 3.086 | mV |
| offset_running_q | ss_cold | 30 | -5.908 | 4.357 | 13.07 | -11.65 | 3.865 | mV |
| offset_running_i and offset_running_q | ss_cold | 60 | -5.153 | 3.972 | 11.92 | -11.65 | 3.865 | mV |
| offset_running_i | ff_cold | 30 | -4.362 | 2.485 | 7.454 | -8.305 | 1.366 | mV |
| offset_running_q | ff_cold | 30 | -5.268 | 3.305 | 9.914 | -10.65 | 1.219 | mV |
| offset_running_i and offset_running_q | ff_cold | 60 | -4.815 | 2.934 | 8.803 | -10.65 | 1.366 | mV |

## Against the DAC range

The spread is the magnitude of the mean plus 3 sigma, set against a DAC range of plus and minus 60 mV.

| Figure | Corner | Spread | Share of the range |
|---|---|---|---|
| offset_running_i | tt | 14.16 mV | 24 % |
| offset_running_q | tt | 17.98 mV | 30 % |
| offset_running_i and offset_running_q | tt | 16.24 mV | 27 % |
| offset_running_i | ss_hot | 17.89 mV | 30 % |
| offset_running_q | ss_hot | 22.61 mV | 38 % |
| offset_running_i and offset_running_q | ss_hot | 20.55 mV | 34 % |
| offset_running_i | ss_cold | 14.76 mV | 25 % |
| offset_running_q | ss_cold | 18.98 mV | 32 % |
| offset_running_i and offset_running_q | ss_cold | 17.07 mV | 28 % |
| offset_running_i | ff_cold | 11.82 mV | 20 % |
| offset_running_q | ff_cold | 15.18 mV | 25 % |
| offset_running_i and offset_running_q | ff_cold | 13.62 mV | 23 % |

## Every seed

| Seed | offset_running_i tt (mV) | offset_running_q tt (mV) | offset_running_i ss_hot (mV) | offset_running_q ss_hot (mV) | offset_running_i ss_cold (mV) | offset_running_q ss_cold (mV) | offset_running_i ff_cold (mV) | offset_running_q ff_cold (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | -10.02 | -8.348 | -13.18 | -11.96 | -9.55 | -8.84 | -8.119 | -6.224 |
| 2 | -2.537 | -9.959 | -5.381 | -13.86 | -0.6015 | -8.864 | -1.098 | -7.748 |
| 3 | -8.379 | -5.9 | -12.3 | -9.832 | -5.689 | -7.593 | -5.965 | -3.694 |
| 4 | -7.796 | -6.086 | -10.93 | -9.326 | -6.53 | -3.768 | -5.89 | -4.155 |
| 5 | -10.39 | -4.696 | -13.83 | -7.806 | -9.174 | -3.675 | -8.305 | -2.904 |
| 6 | -6.696 | -6.041 | -9.483 | -9.45 | -4.505 | -2.718 | -4.683 | -4.105 |
| 7 | -6.534 | -5.523 | -9.542 | -8.681 | -5.045 | -1.942 | -4.731 | -3.535 |
| 8 | -0.06764 | -0.8558 | -2.406 | -3.418 | 3.086 | 2.09 | 1.366 | 0.6381 |
| 9 | -8.095 | -12.24 | -11.71 | -16.4 | -7.663 | -10.89 | -6.056 | -9.924 |
| 10 | -5.391 | -9.569 | -8.272 | -13.14 | -2.552 | -8.728 | -3.666 | -7.433 |
| 11 | -4.654 | -6.986 | -7.522 | -10.56 | -0.5594 | -5.431 | -2.985 | -5.029 |
| 12 | -7.156 | -4.009 | -10.26 | -6.992 | -7.583 | -3.212 | -5.332 | -2.237 |
| 13 | -2.957 | -11.49 | -5.763 | -15.44 | -2.307 | -9.326 | -1.381 | -9.106 |
| 14 | -3.931 | -7.79 | -6.586 | -11.17 | -0.1126 | -5.369 | -2.387 | -5.681 |
| 15 | -5.626 | -2.878 | -8.609 | -5.853 | -2.983 | -0.9172 | -3.822 | -1.158 |
| 16 | -5.495 | -12.5 | -8.526 | -16.36 | -3.982 | -11.65 | -3.727 | -10.16 |
| 17 | -8.076 | -0.6544 | -10.9 | -3.107 | -8.822 | 3.865 | -6.007 | 1.219 |
| 18 | -8.759 | -9.386 | -11.83 | -13.13 | -6.837 | -8.108 | -6.872 | -7.151 |
| 19 | -8.441 | -7.157 | -11.51 | -10.59 | -8.626 | -4.733 | -6.538 | -5.061 |
| 20 | -3.298 | -1.195 | -5.922 | -3.915 | -0.7405 | 2.068 | -1.674 | 0.3978 |
| 21 | -5.529 | -9.694 | -8.633 | -13.51 | -3.28 | -10.37 | -3.716 | -7.477 |
| 22 | -8.406 | -13.37 | -10.97 | -16.85 | -6.463 | -11.08 | -5.825 | -10.65 |
| 23 | -2.342 | -9.077 | -4.801 | -12.38 | -0.5459 | -8.865 | -0.1417 | -6.959 |
| 24 | -6.299 | -7.127 | -9.033 | -10.49 | -4.394 | -6.329 | -4.541 | -5.152 |
| 25 | -9.199 | -8.891 | -12.51 | -12.73 | -6.903 | -10.75 | -7.183 | -6.688 |
| 26 | -2.434 | -3.721 | -5.029 | -6.623 | 2.022 | -2.036 | -0.8042 | -2.004 |
| 27 | -9.108 | -9.915 | -12.37 | -13.68 | -7.013 | -8.958 | -7.098 | -7.688 |
| 28 | -4.503 | -3.406 | -7.2 | -6.288 | -2.113 | -1.71 | -2.805 | -1.722 |
| 29 | -5.289 | -12.28 | -8.122 | -16.04 | -3.736 | -11.38 | -3.576 | -9.975 |
| 30 | -9.245 | -8.988 | -12.44 | -13.02 | -8.735 | -8.023 | -7.296 | -6.663 |
