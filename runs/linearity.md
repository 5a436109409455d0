# Input compression from the model

Made by `signoff sim signoff/azofrontend.toml linearity --corner tt,ss_hot,ss_cold,ff_cold -j 2, then bench/linearity_sweep.py, the two steps of make linearity_sweep`. Each corner's parameters come from its linearity bench, which runs the whole receiver with the LO running. The model takes the RF path from a probe at 5/4 of the carrier (conversion at -50 dBm, k3 and k5 from the changes at -20 and -14 dBm), and the LNA gain, the rise of the mean node current and the swing table from a tone at the carrier at 0 deg (-50 and -32 dBm), with one pin of each channel clamped 0.1 to 0.8 V down at -32 dBm. It then settles both pins of each channel where their loads carry their nodes' currents, for a tone at the carrier at 0 deg, and adds I and Q. The compression point is where that settled output has fallen 1 dB below its small-signal gain.

| Corner | Input 1 dB compression | Small-signal settled gain | Output at compression, I and Q | Lowest pin there | RF path change at -20 dBm | RF path change at -14 dBm |
|---|---|---|---|---|---|---|
| tt | -30.6 dBm | 36.4 dB | 0.75 V | 0.38 V | +1.74 dB | -2.58 dB |
| ss_hot | -30.0 dBm | 32.9 dB | 0.55 V | 0.37 V | +2.13 dB | -2.89 dB |
| ss_cold | -27.0 dBm | 29.5 dB | 0.55 V | 0.41 V | +0.37 dB | -11.40 dB |
| ff_cold | -30.5 dBm | 38.5 dB | 0.94 V | 0.37 V | +2.12 dB | -2.00 dB |

The settled gain's change from its small-signal value, in dB. A dash is past the model's range, where a pin would leave the swing table or rise above vdd:

| Input (dBm) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -50 | -0.09 | -0.06 | -0.00 | +0.00 |
| -48 | -0.10 | -0.10 | -0.00 | -0.00 |
| -46 | -0.11 | -0.12 | -0.00 | -0.00 |
| -44 | -0.12 | -0.15 | -0.01 | -0.00 |
| -42 | -0.12 | -0.17 | -0.00 | -0.06 |
| -40 | -0.15 | -0.18 | -0.01 | -0.12 |
| -38 | -0.18 | -0.19 | -0.06 | -0.18 |
| -36 | -0.23 | -0.25 | -0.14 | -0.22 |
| -34 | -0.32 | -0.34 | -0.23 | -0.29 |
| -32 | -0.46 | -0.56 | -0.33 | -0.48 |
| -30 | -1.32 | -1.01 | -0.48 | - |
| -28 | - | -2.22 | -0.74 | - |
