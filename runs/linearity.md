# Input compression from the model

Made by `make linearity_sweep`. Each corner's parameters come from its linearity bench, which runs the whole receiver with the LO running. The model takes the RF path from a probe at 5/4 of the carrier (conversion at -50 dBm, k3 and k5 from the changes at -20 and -14 dBm), and the LNA gain, the rise of the mean node current and the swing table from a tone at the carrier at 0 deg (-50 and -32 dBm), with one pin of each channel clamped 0.1 to 0.8 V down at -32 dBm. It then settles both pins of each channel where their loads carry their nodes' currents, for a tone at the carrier at 0 deg, and adds I and Q. The compression point is where that settled output has fallen 1 dB below its small-signal gain.

| Corner | Input 1 dB compression | Small-signal settled gain | Output at compression, I and Q | Lowest pin there | RF path change at -20 dBm | RF path change at -14 dBm |
|---|---|---|---|---|---|---|
| tt | -30.6 dBm | 36.3 dB | 0.75 V | 0.39 V | +1.75 dB | -2.56 dB |
| ss_hot | -30.3 dBm | 33.0 dB | 0.54 V | 0.38 V | +2.13 dB | -2.89 dB |
| ss_cold | -27.1 dBm | 29.6 dB | 0.55 V | 0.42 V | +0.37 dB | -11.40 dB |
| ff_cold | -30.3 dBm | 38.4 dB | 0.94 V | 0.36 V | +2.12 dB | -2.00 dB |

The settled gain's change from its small-signal value, in dB. A dash is past the model's range, where a pin would leave the swing table or rise above vdd:

| Input (dBm) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -50 | -0.08 | -0.03 | -0.00 | -0.02 |
| -48 | -0.09 | -0.05 | -0.00 | -0.02 |
| -46 | -0.10 | -0.07 | -0.00 | -0.02 |
| -44 | -0.10 | -0.09 | -0.01 | -0.02 |
| -42 | -0.11 | -0.10 | -0.00 | -0.05 |
| -40 | -0.14 | -0.10 | -0.01 | -0.08 |
| -38 | -0.18 | -0.11 | -0.07 | -0.11 |
| -36 | -0.23 | -0.22 | -0.15 | -0.15 |
| -34 | -0.32 | -0.37 | -0.25 | -0.19 |
| -32 | -0.48 | -0.63 | -0.36 | -0.41 |
| -30 | -1.31 | -1.09 | -0.52 | - |
| -28 | - | -2.34 | -0.77 | - |
