# azofrontend datasheet

azofrontend is an inductorless zero-IF receive front end for the LTE band 3 downlink (1805 to 1880 MHz) on IHP SG13G2. A capacitor cross-coupled common-gate LNA with a self-biased inverter stage drives I and Q Gilbert mixers, whose rppd loads and MIM capacitors set a 400 kHz baseband pole. The LO enters at twice the carrier and a CML divide-by-two makes the quadrature phases. Each channel has a 6-bit current DAC in its loads and a StrongARM comparator, and at enable a successive-approximation loop trims the baseband offset once with the LO running and the RF port quiet. The codes hold until the next enable.

Every figure below says whether it comes from the model, the schematic or the extracted LNA. A whole-receiver figure has the LNA extracted and every other block as its schematic. The rows come from `signoff run signoff/azofrontend.toml` in the CI run that the README's CPU time section names, and the other figures from the command given beside them.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF from a 100 ohm differential source, AC-coupled inside |
| lo2x_p, lo2x_n | input | LO at 3.61 to 3.76 GHz, CML levels (0.4 Vpp a side around vdd - 0.3 V); parked by holding the two sides apart |
| cal_clk | input | 500 kHz calibration clock, CMOS levels |
| enable | input | high: bias starts, calibration runs once, codes then hold; low: every block off and the logic in reset with mid-scale codes |
| bb_ip, bb_in, bb_qp, bb_qn | output | I and Q differential baseband, each pin loaded by 2 pF |
| cal_done | output | high from the end of calibration until enable falls |
| code_i[5:0], code_q[5:0] | output | offset DAC codes, offset binary, 100000 before calibration |
| vdd, vss | supply | one supply shared with the modem's logic |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -20 to 85 C |
| RF | 1805 to 1880 MHz from 100 ohm differential |
| LO | 3.61 to 3.76 GHz, edges of 30 ps (20 to 80 %) from 50 ohm a side |
| Enable | low until vdd has reached 1.08 V; one pulse low after a supply ramp with enable high |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -20 C, wcs passives) and ff_cold (1.32 V, -20 C, bcs passives).

## Performance

Limits are the specification's. A row at tt only is so in the specification or in the project's configuration.

| Row | Limit | From | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| LNA noise figure at 1.84 GHz, 50 ohm a side | 4.5 dB max | extracted, .noise | 3.76 dB | 4.44 dB | 4.02 dB | 3.29 dB |
| S11, 1805 to 1880 MHz | -10 dB max | extracted, .ac | -11.6 dB | -11.2 dB | -11.5 dB | -11.6 dB |
| Conversion gain at zero IF, worse of LO 3.61 and 3.76 GHz | 28 dB min | extracted | 34.7 dB | 31.5 dB | 28.4 dB | 36.5 dB |
| Supply rejection at 100 kHz, worst of 3 seeds | -30 dB max | extracted | -41.0 dB | -37.4 dB | -36.3 dB | -42.1 dB |
| Offset after calibration, worst of 6 seeds | 8 mV max | model | 2.13 mV | 2.50 mV | 2.64 mV | 1.96 mV |
| DAC range, least of 6 seeds | 60 mV min | model, transistor bit currents | 81.0 mV | 93.5 mV | 65.7 mV | 70.9 mV |
| Offset after trim with the model's codes, LO running, worst of 2 seeds | 8 mV max | extracted | 2.07 mV | 2.29 mV | 2.75 mV | 1.74 mV |
| Supply power, LO running | 12 mW max at tt | extracted | 9.71 mW | 6.53 mW | 4.23 mW | 15.4 mW |
| Model against transistors, conversion gain at LO 3.68 GHz | 1 dB max | model and extracted | 0.09 dB | 0.07 dB | 0.08 dB | 0.11 dB |
| Input 1 dB compression (stretch) | -30 dBm min | model | -14.3 dBm | -14.3 dBm | -17.1 dBm | -14.2 dBm |
| I/Q gain mismatch (stretch) | 0.5 dB max | extracted | 0.034 dB | 0.018 dB | 0.062 dB | 0.055 dB |
| Offset after calibration on transistors from enable, LO parked, 2 seeds | 8 mV max at tt | extracted | 0.62, 3.14 mV | | | |
| Bias settling from enable or a supply ramp | 4 us max | schematic | 1.66 us | 2.19 us | 1.89 us | 1.27 us |
| Beta multiplier loop gain | -3 dB max | schematic | -6.0 dB | -5.8 dB | -6.1 dB | -6.2 dB |
| Inverter stage phase margin | 45 deg min | extracted | 93.4 deg | 92.9 deg | 92.8 deg | 93.9 deg |
| Logic: failed checks of the self-checking bench, unknown outputs after reset | 0 | Icarus | 0, 0 | | | |
| Logic after the stock OpenROAD flow: violations, setup and hold slack at slow and fast with a 5 % derate | 0, 0 ns, 0 ns min | routed | 0, 498.5 ns, 0.134 ns | | | |

The project's own rows hold as well: the noise figure and S11 at ff, 1.08 V, 85 C with bcs passives (3.97 dB and -10.5 dB, extracted), calibration finishing at 1.32 V after a 1 V/ms supply ramp and the enable pulse, the codes held through a supply step from 1.32 V to 1.08 V, and the model's DAC step at tt (2.70 mV against 3.0 mV).

## Calibration

The logic waits for bias_ok and four cycles of cal_clk, then searches I and Q in parallel from the MSB, one bit every two cycles, with one extra DAC unit on the n side so that the search rounds. The comparators fire 3 us after each trial bit. cal_done rises on the thirteenth edge of the search, 41.0 us after enable, in the model at every corner and seed and on transistors at tt (startup run, search from 17.0 us).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Offset after calibration, model, 12 seeds: mean, greatest | 1.51, 3.35 mV | 1.61, 2.50 mV | 1.41, 2.64 mV | 1.31, 2.08 mV |
| DAC range, model, 12 seeds: least | 81.0 mV | 93.5 mV | 65.7 mV | 71.0 mV |
| DAC step, model, typical devices | 2.70 mV | 3.11 mV | | |
| Offset before trim, LO running, 2 seeds, worst | 6.3 mV | 7.3 mV | 7.4 mV | 5.7 mV |

The 12-seed figures are from runs/calibration.md (`make mismatch_calibration`). The step at ss_hot is 3.11 mV in the receiver against the plan's 3.0 mV (design notes, Model, calibration and trim), and the residual holds there with room.

## Power

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Supply power, LO running, RF quiet (gain bench) | 9.71 mW | 6.53 mW | 4.23 mW | 15.4 mW |
| Supply current, enable low (power_down bench) | 0.16 uA | 0.37 uA | 0.001 uA | 0.08 uA |

The power-down figures come from `signoff sim bench/curves.toml power_down --corner tt,ss_hot,ss_cold,ff_cold`. The comparators' SR latches are pulled into a decided state there, because the operating point can leave them balanced (design notes, Model, calibration and trim).

## Noise

The LNA's noise figure is in the table above. The receiver's noise figure with the mixers is an estimate, because ngspice has no periodic noise analysis. The rx_noise bench freezes the mixers in one LO phase and reads the baseband differential output noise at 100 kHz (`signoff sim bench/curves.toml rx_noise --corner tt,ss_hot,ss_cold,ff_cold`). The estimate is F = F_LNA + N_bb / (2 G^2 4kT 100 ohm), a double-sideband figure, with G the I channel's output per volt of source EMF (the gain row's receiver gain at LO 3.68 GHz times the pins' share of the EMF from the LNA bench).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Baseband output noise at 100 kHz, switches frozen | 240 nV/rtHz | 268 nV/rtHz | 213 nV/rtHz | 216 nV/rtHz |
| G, output per source EMF | 28.7 dB | 25.8 dB | 23.1 dB | 30.2 dB |
| Receiver noise figure, estimate | 14.3 dB | 17.9 dB | 18.6 dB | 12.1 dB |

The estimate is pessimistic. With the switches frozen, the low-frequency noise of each transconductor's 40 kohm gate resistors and of the pair itself reaches the output directly, while the running LO would move it to the LO frequency. A hand estimate of the gate resistors alone (4kT times 40 kohm at each gate, about 0.8 mS of transconductance into 6.3 kohm) gives about 180 nV/rtHz of the 240 nV/rtHz at tt. Folding of noise from the LO's harmonics is left out.

## Linearity

The RF path first expands, because the mixer's transconductor pair runs in weak inversion: the gain rises by about 3 dB near -20 dBm before it falls. The compression point is where it has fallen 1 dB below its small-signal value. The model's fit and sweep are in runs/linearity.md (`make linearity_sweep`). These figures come from currents averaged over the probe's beat, so they leave out the baseband swing. At zero IF, with about 35 dB of gain from the pins at tt, a hand estimate puts the DC outputs' swing at the on switch's 0.35 V of saturation margin near -32 dBm, which would limit the compression point there.

## Curves

![S11 and noise figure across the band](lna_match_noise.png)

![Conversion gain across the LO band](conversion_gain.png)

![Baseband response](baseband_response.png)

![Calibration transient of the startup run](calibration.png)

![LNA layout](lna_layout.png)

The first four come from `make datasheet`, which runs the curve benches of bench/curves.toml at the four corners and doc/plots.py, and each caption names its command. The layout is drawn by `make layout-plot`.

## Records

The corner crossings are in runs/crossings.md (`make crossings`): every limit holds at the seven crossings, and six figures miss the plan's tighter schematic targets with the drawn LNA. The mismatch records are runs/comparator_offset.md (sigma 1.08 mV at tt), runs/dac_step_range.md (range 61.2 mV at least at ss_cold on the DAC's own bench), runs/offset_lo_parked.md, runs/offset_lo_running.md (mean plus 3 sigma at most 22.6 mV, with free pins) and runs/calibration.md.
