# azofrontend datasheet

azofrontend is an inductorless zero-IF receive front end for the LTE band 3 downlink (1805 to 1880 MHz) on IHP SG13G2. A capacitor cross-coupled common-gate LNA with a self-biased inverter stage drives I and Q Gilbert mixers, whose transconductors take about half of their current from a PMOS bleed and whose rppd loads and MIM capacitors set a 400 kHz baseband pole. The LO enters at twice the carrier and a CML divide-by-two makes the quadrature phases. Each channel has a 6-bit current DAC in its loads and a StrongARM comparator, and at enable a successive-approximation loop trims the baseband offset once with the LO running and the RF port quiet. The codes hold until the next enable.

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
| LNA noise figure at 1.84 GHz, 50 ohm a side | 4.5 dB max | extracted, .noise | 3.67 dB | 4.26 dB | 3.91 dB | 3.23 dB |
| LNA noise figure, worst of 1805 to 1880 MHz (project row) | 4.3 dB max | extracted, .noise | 3.68 dB | 4.28 dB | 3.94 dB | 3.24 dB |
| S11, 1805 to 1880 MHz | -10 dB max | extracted, .ac | -11.6 dB | -11.1 dB | -11.5 dB | -11.6 dB |
| Conversion gain at zero IF, settled, worse of LO 3.61 and 3.76 GHz | 28 dB min, 29.5 dB (project row) | extracted | 37.0 dB | 33.8 dB | 31.0 dB | 39.0 dB |
| Node output resistance r_o with the LO running, least of I and Q and of both LO edges | | extracted | 62.5 kohm | 46.6 kohm | 82.0 kohm | 80.3 kohm |
| Supply rejection at 100 kHz, worst of 3 seeds | -30 dB max | extracted | -47.9 dB | -44.1 dB | -43.2 dB | -48.7 dB |
| Offset after calibration, worst of 6 seeds | 8 mV max | model | 2.56 mV | 2.06 mV | 2.59 mV | 3.10 mV |
| DAC range, least of 6 seeds, settled | 60 mV min | model, transistor bit currents | 74.7 mV | 82.0 mV | 62.6 mV | 67.0 mV |
| Offset after trim with the model's codes, LO running, worst of 2 seeds | 8 mV max | extracted | 2.75 mV | 1.99 mV | 2.16 mV | 2.47 mV |
| Supply power, LO running | 12 mW max at tt | extracted | 9.95 mW | 6.73 mW | 4.33 mW | 15.7 mW |
| Model against transistors, conversion gain at LO 3.68 GHz | 1 dB max | model and extracted | 0.04 dB | 0.01 dB | 0.11 dB | 0.12 dB |
| Input 1 dB compression with the settled swing (stretch) | -30 dBm min | model | -30.6 dBm | -30.3 dBm | -27.1 dBm | -30.3 dBm |
| I/Q gain mismatch (stretch) | 0.5 dB max | extracted | 0.019 dB | 0.089 dB | 0.139 dB | 0.038 dB |
| Offset after calibration on transistors from enable, LO parked, 2 seeds | 8 mV max at tt | extracted | 1.12, 1.02 mV | | | |
| Bias settling from enable or a supply ramp | 4 us max | schematic | 1.70 us | 2.24 us | 1.95 us | 1.30 us |
| Beta multiplier loop gain | -3 dB max | schematic | -6.0 dB | -5.8 dB | -6.1 dB | -6.2 dB |
| Inverter stage phase margin | 45 deg min | extracted | 94.4 deg | 94.0 deg | 93.7 deg | 94.6 deg |
| Logic: failed checks of the self-checking bench, unknown outputs after reset | 0 | Icarus | 0, 0 | | | |
| Logic after the stock OpenROAD flow: violations, setup and hold slack at slow and fast with a 5 % derate | 0, 0 ns, 0 ns min | routed | 0, 498.5 ns, 0.134 ns | | | |

The conversion gain is the settled voltage that the pins would show: the mixer current from the windows times each load in parallel with its channel's output resistance, which the gain bench takes from a 20 mV step of the held pins in the same run. The project's own rows hold as well: the noise figure and S11 at ff, 1.08 V, 85 C with bcs passives (3.84 dB, -10.4 dB, extracted), calibration finishing at 1.32 V after a 1 V/ms supply ramp and the enable pulse, the codes held through a supply step from 1.32 V to 1.08 V, and the model's DAC step at tt (2.52 mV against 3.0 mV).

## Calibration

The logic waits for bias_ok and four cycles of cal_clk, then searches I and Q in parallel from the MSB, one bit every two cycles, with one extra DAC unit on the n side so that the search rounds. The comparators fire 3 us after each trial bit. cal_done rises on the thirteenth edge of the search, 41.0 us after enable, in the model at every corner and seed and on transistors at tt (startup run, search from 17.0 us).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Offset after calibration, model, 12 seeds: mean, greatest | 1.49, 2.56 mV | 1.39, 2.71 mV | missing, see below | 1.84, 3.47 mV |
| DAC range, model, settled, 12 seeds: least | 74.7 mV | 82.0 mV | 62.6 mV (6 seeds of the CI run) | 67.0 mV |
| DAC step, model, settled, typical devices | 2.52 mV | 2.79 mV | | |
| Offset before trim, LO running, 2 seeds, worst, extracted (trim run) | 3.8 mV | 3.1 mV | 3.4 mV | 2.4 mV |

The 12-seed figures are from runs/calibration.md (`make mismatch_calibration`), whose ss_cold sweep stopped on seed 9 with 'timestep too small' in the parameter run, so ss_cold gives the six seeds of the CI run. The settled step at ss_hot (2.79 mV, `signoff sim signoff/azofrontend.toml calibration --corner ss_hot --samples 0`) is under the plan's 3.0 mV, where the load alone read 3.11 mV. The DAC step at tt and the offsets before trim come from the CI run that the README's CPU time section names.

## Power

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Supply power, LO running, RF quiet, extracted (gain bench) | 9.95 mW | 6.73 mW | 4.33 mW | 15.7 mW |
| Supply current, enable low, extracted (power_down bench) | 0.16 uA | 0.37 uA | 0.001 uA | 0.08 uA |

The power-down figures come from `signoff sim bench/curves.toml power_down --corner tt,ss_hot,ss_cold,ff_cold`. The comparators' SR latches are pulled into a decided state there, because the operating point can leave them balanced (design notes, Model, calibration and trim).

## Noise

The LNA's noise figure is a row of the table above. The receiver's noise figure with the mixers is an estimate from .noise, because ngspice has no periodic noise analysis. The rx_noise bench runs the whole receiver with the extracted LNA and freezes both mixers in one LO phase (xms1 and xms4 on), then splits the noise at the switches:

| Part | Read at | Devices counted |
|---|---|---|
| RF | 1.84 GHz, as noise current into the switches | the LNA, and every mixer device ahead of the switches: transconductor pair, 40 kohm gate resistors, current bleed with its mirror, replica bias |
| Baseband | 100 kHz at the I pins | switches and their gate bias, loads, pole capacitors, offset DACs, comparators |
| Left out | | bias block, LO path, logic and pin drivers, and the bench's steering resistors |

A running LO moves the low-frequency noise of everything ahead of the switches to the LO frequency, so the transconductors' gate resistors, pair and bleed are not counted at baseband. ngspice gives every device's share of the output noise, and bench/rx_noise.py sums the shares by instance name. Any mixer device that is not on the switch side counts at RF.

The signal reference is the conversion from the source EMF, taken in the same run. A differential test current at the I pins gives their impedance at 1.84 GHz, which refers the RF output to the switch current i_d = (i_xp - i_xn)/2, and their impedance Z_bb at 100 kHz. With G_m the switch current per volt of EMF at 1.84 GHz, a square-wave LO gives G = (2/pi) G_m Z_bb from the EMF to the pins. The noise factor is

F = 1 + (N_rf / G_m^2 + N_bb / (2 G^2)) / (4 k T0 100 ohm), with T0 = 290 K,

where N_rf is the counted RF noise current density and N_bb the counted noise density at the pins. This is a double-sideband figure. Source noise from both f_LO + f and f_LO - f reaches the baseband at f, which gives the factor 2, and both sidebands carry the wanted signal at zero IF. A single-sideband figure would be 3 dB higher. The RF part's own noise folds in the same way as the source's, so it needs no conversion factor.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA noise into the switches at 1.84 GHz | 7.37 pA/rtHz | 5.71 pA/rtHz | 4.38 pA/rtHz | 8.56 pA/rtHz |
| Transconductor noise (pair, gate resistors, bleed) into the switches at 1.84 GHz | 2.97 pA/rtHz | 3.01 pA/rtHz | 2.46 pA/rtHz | 2.94 pA/rtHz |
| G_m, switch current per volt of EMF at 1.84 GHz | 5.05 mS | 3.50 mS | 2.87 mS | 6.44 mS |
| RF part referred to the EMF | 1.57 nV/rtHz | 1.84 nV/rtHz | 1.75 nV/rtHz | 1.41 nV/rtHz |
| Devices after the switches at the pins, 100 kHz | 24.4 nV/rtHz | 29.2 nV/rtHz | 21.9 nV/rtHz | 20.0 nV/rtHz |
| Baseband part referred to the EMF | 0.45 nV/rtHz | 0.72 nV/rtHz | 0.66 nV/rtHz | 0.32 nV/rtHz |
| G, EMF to the I pins | 31.6 dB | 29.1 dB | 27.4 dB | 32.9 dB |
| Noise figure of the RF part alone | 4.05 dB | 4.95 dB | 4.65 dB | 3.49 dB |
| Receiver noise figure, double sideband, estimate | 4.26 dB | 5.38 dB | 5.04 dB | 3.61 dB |
| Old method: every device at the pins, 100 kHz | 374 nV/rtHz | 411 nV/rtHz | 342 nV/rtHz | 337 nV/rtHz |
| Old method: noise figure | 15.1 dB | 18.3 dB | 18.4 dB | 13.0 dB |

The table comes from `signoff sim bench/curves.toml rx_noise --corner tt,ss_hot,ss_cold,ff_cold -j 2`, about 11 s of CPU a corner. For reference, the source's own noise is 1.27 nV/rtHz of EMF. The old method counted every device at 100 kHz with the switches frozen, plus the LNA at RF. The transconductors' gate resistors alone give about 300 nV/rtHz of its 374 nV/rtHz at tt. The left-out devices give 0.71 nV/rtHz at the pins at tt.

The script fails the run unless the harness's 50 ohm source resistors, read at 1.84 GHz through the same transfer, come back as 4kT 100 ohm at the simulation temperature within 2 %. The LNA's share alone gives the LNA row's noise figure within 0.01 dB at every corner, because both read the same noise through the same transfer. The RF part is most of the figure, and the LNA most of that.

The estimate leaves out the switches' noise while both pairs conduct during an LO edge, noise folded from the LO's odd harmonics, and LO phase noise. G assumes ideal commutation. The real LO's finite edges lower the conversion, which raises only the baseband part. On the mixer without its current bleed and the LNA before its inverters went to 16 um fingers, G from this bench at tt was 28.8 dB, within 0.1 dB of the gain bench's conversion referred to the EMF, and the two methods gave 14.2 dB and 4.40 dB.

## Linearity

The input 1 dB compression point comes from the model and includes the baseband swing. At zero IF an in-band tone lies below the 400 kHz pole, so the whole conversion gain appears as DC at the pins, and each pin settles where its load carries its node's current. The linearity bench (bench/compression.sp, run by bench/linearity.py) takes the model's parameters from one transient of the whole receiver with the LO running, the extracted LNA and the pins clamped through 1 ohm at their settled reference voltages:

- a probe at 5/4 of the carrier gives the conversion at -50 dBm and the RF path's k3 and k5 from its changes at -20 and -14 dBm,
- a tone at the carrier at 0 deg gives the LNA gain at -50 dBm and, at -32 dBm, the rise of each node's mean current, which grows with the square of the mixer input,
- at -32 dBm the node with the larger current of each channel is then clamped 0.1 to 0.8 V below its reference, and both nodes' currents give the channel's swing table.

We take the pin dependence at -32 dBm and not with a small probe, because near the compression point the node that goes down carries about 2.5 times its static current at tt and loses current in proportion to it. The other node of the channel draws more while its partner is down, because the transconductor drains that the two share then swing further. The rise of the mean current (56 % at -32 dBm at tt) takes both pins of a channel down with the signal. The bias takes about 30 ns to follow a large tone, so the -32 dBm windows wait 34 ns. The table ends where a node taken further down would draw more again, because its switch and transconductor have both left saturation there and no pin settles below.

The model settles both pins of each channel on these currents and finds where the settled output, I and Q combined for a tone at the carrier at 0 deg, falls 1 dB below its small-signal gain.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Input 1 dB compression | -30.6 dBm | -30.3 dBm | -27.1 dBm | -30.3 dBm |
| Small-signal settled gain in the model | 36.3 dB | 33.0 dB | 29.6 dB | 38.4 dB |
| Settled output at compression, I and Q combined | 0.75 V | 0.54 V | 0.55 V | 0.94 V |
| Lowest pin at compression | 0.39 V | 0.38 V | 0.42 V | 0.36 V |

These come from `make linearity_sweep`, whose first step, `signoff sim signoff/azofrontend.toml linearity --corner tt,ss_hot,ss_cold,ff_cold -j 4`, took 221 to 293 CPU-s a corner, and runs/linearity.md, which it writes, gives the settled gain against input power. At full gain the figure misses the -30 dBm stretch limit at tt, ss_hot and ff_cold, by 0.3 to 0.6 dB, and the row is printed as it stands. At ss_cold the gain is lowest and the RF path itself compresses first.

The bench does not run the settled output itself on transistors, because each level would need several microseconds of the 400 kHz pole. The model leaves out the change of the I and Q split with level, and it gives the node with the smaller current, where that one goes down, the curve of the node with the larger current.

## Curves

![S11 and noise figure across the band](lna_match_noise.png)

![Conversion gain across the LO band](conversion_gain.png)

![Baseband response](baseband_response.png)

![Calibration transient of the startup run](calibration.png)

![LNA layout](lna_layout.png)

The first four come from `make datasheet`, which runs the curve benches of bench/curves.toml at the four corners and doc/plots.py, and each caption names its command. They were drawn before the inverter channel's substrate tie was added to the drawn LNA (0.9 fF more wiring), and were not redrawn. The layout is drawn by `make layout-plot`.

## Records

runs/dac_step_range.md (`make mismatch_dac`, the DAC block alone) and runs/linearity.md (`make linearity_sweep`) were made on the circuits of this datasheet, and runs/calibration.md (`make mismatch_calibration`) before the inverter channel's substrate tie was added to the drawn LNA. The DAC's own bench, with its own PTAT input about 10 % under the receiver's, gives a settled range of 58.7 mV at least at ss_cold over 30 seeds, while the model's range in the receiver is 62.6 mV at least over the CI run's six seeds there. The corner crossings (runs/crossings.md), the comparator offset (runs/comparator_offset.md, sigma 1.08 mV at tt) and the two offset records before trim (runs/offset_lo_parked.md, runs/offset_lo_running.md) were made before the mixers' current bleed and the LNA's 16 um inverter fingers, and were not rerun.
