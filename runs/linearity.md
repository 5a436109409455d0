# Input compression from the model

Made by `signoff sim signoff/azofrontend.toml linearity --corner tt,ss_hot,ss_cold,ff_cold -j 2, then bench/linearity_sweep.py, the two steps of make linearity_sweep`. Each corner's parameters come from its linearity bench, which runs the whole receiver with the LO running. The model takes the RF path from the probe at 5/4 of the carrier (conversion at -50 dBm, k3 and k5 from the changes at -20 and -14 dBm), the LNA gain, the rise of the mean node current and the swing table from a tone at the carrier (0 deg, -50 and -32 dBm), the table with the pins clamped 0.2 to 1.2 V apart. It then settles each pin where its load carries its node's current, for a tone at the carrier at 0 deg, and adds I and Q. The compression point is where that settled output has fallen 1 dB below its small-signal gain.

| Corner | Input 1 dB compression | Small-signal settled gain | Output at compression, I and Q | Lowest pin there | RF path change at -20 dBm | RF path change at -14 dBm |
|---|---|---|---|---|---|---|
| tt | -32.3 dBm | 36.0 dB | 0.59 V | 0.47 V | +1.79 dB | -2.50 dB |
| ss_hot | -32.4 dBm | 32.5 dB | 0.40 V | 0.43 V | +1.34 dB | -2.98 dB |
| ss_cold | -34.8 dBm | 29.8 dB | 0.24 V | 0.68 V | -0.51 dB | -11.94 dB |
| ff_cold | -32.2 dBm | 37.9 dB | 0.73 V | 0.53 V | +2.04 dB | -2.07 dB |

The settled gain's change from its small-signal value, in dB. A dash is past the model's range, where a pin would leave the swing table or rise above vdd:

| Input (dBm) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -50 | -0.01 | -0.00 | -0.00 | -0.01 |
| -48 | -0.01 | -0.00 | -0.00 | -0.02 |
| -46 | -0.02 | -0.01 | -0.00 | -0.04 |
| -44 | -0.03 | -0.01 | -0.00 | -0.06 |
| -42 | -0.05 | -0.02 | -0.01 | -0.14 |
| -40 | -0.18 | -0.03 | -0.16 | -0.23 |
| -38 | -0.33 | -0.05 | -0.43 | -0.35 |
| -36 | -0.51 | -0.29 | -0.76 | -0.49 |
| -34 | -0.73 | -0.61 | -1.17 | -0.66 |
| -32 | -1.11 | -1.13 | -1.74 | -1.06 |
| -30 | -2.11 | -2.04 | -2.47 | - |
| -28 | - | -3.93 | -3.46 | - |
