# Input compression from the model

Made by `make linearity_sweep`. Each corner's parameters come from the linearity bench: the LNA and mixer gain of its first window and k3, k5 fitted to the gain change of the whole receiver at -20 and -14 dBm (a probe at 5/4 of the carrier, currents averaged over whole beats). The model then sweeps a tone at the carrier. The gain first rises, because the mixer's transconductor pair runs in weak inversion, and the compression point is where it has fallen 1 dB below its small-signal value.

| Corner | Input 1 dB compression | Measured change at -20 dBm | Measured change at -14 dBm |
|---|---|---|---|
| tt | -14.3 dBm | +2.73 dB | -2.55 dB |
| ss_hot | -14.3 dBm | +2.50 dB | -2.83 dB |
| ss_cold | -17.1 dBm | +0.05 dB | -12.06 dB |
| ff_cold | -14.2 dBm | +2.97 dB | -2.31 dB |

The model's gain change from its small-signal value, in dB, up to the fit's upper level:

| Input (dBm) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -50 | +0.00 | +0.00 | +0.00 | +0.00 |
| -48 | +0.01 | +0.01 | +0.00 | +0.01 |
| -46 | +0.01 | +0.01 | +0.00 | +0.01 |
| -44 | +0.02 | +0.02 | +0.00 | +0.02 |
| -42 | +0.03 | +0.02 | +0.00 | +0.03 |
| -40 | +0.04 | +0.04 | +0.01 | +0.05 |
| -38 | +0.07 | +0.06 | +0.01 | +0.08 |
| -36 | +0.11 | +0.10 | +0.02 | +0.12 |
| -34 | +0.17 | +0.16 | +0.02 | +0.19 |
| -32 | +0.27 | +0.25 | +0.04 | +0.30 |
| -30 | +0.42 | +0.38 | +0.06 | +0.46 |
| -28 | +0.65 | +0.59 | +0.08 | +0.71 |
| -26 | +0.98 | +0.89 | +0.12 | +1.08 |
| -24 | +1.45 | +1.32 | +0.15 | +1.59 |
| -22 | +2.05 | +1.87 | +0.16 | +2.24 |
| -20 | +2.73 | +2.49 | +0.05 | +2.97 |
| -18 | +3.24 | +2.95 | -0.46 | +3.53 |
| -16 | +2.78 | +2.51 | -2.33 | +3.09 |
| -14 | -2.48 | -2.38 | -12.24 | -2.41 |
