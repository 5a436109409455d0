# azofrontend

azofrontend is an inductorless zero-IF receive front end for the LTE band 3 downlink (1805 to 1880 MHz, 200 kHz channel) on IHP SG13G2, for the NB-IoT modem of a wearable. A capacitor cross-coupled common-gate LNA with a self-biased inverter stage drives I and Q Gilbert mixers. The LO enters at twice the carrier and a CML divide-by-two makes the quadrature phases. Each mixer has rppd loads and a MIM capacitor that set the 400 kHz baseband pole, and a 6-bit current DAC that trims the baseband offset. At enable the bias starts, then a successive-approximation loop with one StrongARM comparator per channel calibrates the offset once, and the codes hold until the next enable.

The LNA follows the two-stage topology of *Narrow-Band IoT Receiver and Ultra Wide-Band Transmitter* (N. S. Patil, IIT Madras, 2022), chapter 3: a capacitor cross-coupled stage, which gives Gm_eff = (1 + A) gm and a noise factor near 1 + gamma/2 without an inductor, then a self-biased CMOS inverter. Here the first stage is common-gate, biased through rppd resistors, and the inverter PMOS sit in a well held one threshold below vdd, which doubles the self-biased inverters' current at ss, 1.08 V, -20 C.

The blocks are hand-written SPICE subcircuits on sg13_lv MOS, rppd and cap_cmim (circuit/), and the calibration logic is synthesisable SystemVerilog (rtl/), which goes through the kit's stock OpenROAD flow (flow/). The LNA core is drawn by one klayout.db script (layout/lna.py, `make layout`), and every bench that contains the LNA simulates its extracted netlist. The logic runs inside the transistor simulations through ngspice's d_cosim and Icarus Verilog, with kit standard cells on both sides of the bridges. A real-number model of the receiver in SystemVerilog (model/) takes its parameters from transistor runs at each corner and seed, and runs the unchanged logic for the calibration.

The datasheet is [doc/datasheet.md](doc/datasheet.md).

```
 rf_p/rf_n ─[C]─ LNA: CG + cross-coupled C ── inverter stage ──┬── mixer I ──┬── bb_ip/bb_in
                                                                │   + DAC I ◄─┼── code_i ◄──┐
                                                                │             └► comparator I ┐
                                                                └── mixer Q ──┬── bb_qp/bb_qn │
                                                                    + DAC Q ◄─┼── code_q ◄──┤
                                                                              └► comparator Q ┤
 lo2x_p/n ── LO input ── CML ÷2 ── LO drivers I, Q ─[C]─► switch gates                         │
 cal_clk, enable ─────────────────────────────────────► calibration logic (SystemVerilog) ◄──┘
 bias: constant-gm core + PTAT leg, start-up, bias_ok ──► every block            cal_done ◄──┘
```

## Results

The extracted and model rows come from `signoff run signoff/azofrontend.toml` inside one `bash .ci/run` on a clean clone of commit 4987b5e, whose circuits, benches and layout this commit keeps. There the LNA is its extracted layout and every other block its schematic, so a row marked schematic below holds no LNA. A model row takes its parameters from transistor runs of the whole receiver at the same corner and seed. The schematic rows come from `signoff sim signoff/azofrontend.toml BENCH --corner CORNER --schematic`, where the LNA schematic carries no wire loads. Every figure of a whole-receiver bench contains the LNA. Every row of the specification is met there, with both configurations at SIGNOFF PASS, and signoff/pending holds no row.

| Row | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| LNA noise figure at 1.84 GHz | 4.5 dB max | schematic | 3.55 dB | 4.11 dB | 3.69 dB | 3.14 dB | lna_noise |
| | | extracted | 3.76 dB | 4.44 dB | 4.02 dB | 3.29 dB | |
| S11, 1805 to 1880 MHz | -10 dB max | schematic | -13.6 dB | -13.0 dB | -13.4 dB | -13.4 dB | lna_match |
| | | extracted | -11.6 dB | -11.2 dB | -11.5 dB | -11.6 dB | |
| Conversion gain at zero IF, worse of the LO at 3.61 and 3.76 GHz | 28 dB min | schematic | 35.8 dB | 33.1 dB | 30.1 dB | 37.4 dB | gain |
| | | extracted | 34.7 dB | 31.5 dB | 28.4 dB | 36.5 dB | |
| I/Q gain mismatch (stretch) | 0.5 dB max | extracted | 0.034 dB | 0.018 dB | 0.062 dB | 0.055 dB | gain |
| Baseband pole, switches steered | 280 to 520 kHz | extracted | 389 kHz | 322 kHz | 324 kHz | 479 kHz | gain |
| Supply power, LO running | 12 mW max at tt | extracted | 9.71 mW | 6.53 mW | 4.23 mW | 15.4 mW | gain |
| Supply rejection at 100 kHz, worst of 3 seeds | -30 dB max | extracted | -41.0 dB | -37.4 dB | -36.3 dB | -42.1 dB | psrr |
| Offset after trim, startup, LO parked, 2 seeds | 8 mV max | extracted | 0.62, 3.14 mV | | | | startup |
| Offset before trim, startup, LO parked, 2 seeds | | extracted | 19.3, 12.2 mV | | | | startup |
| Offset after calibration, worst of 6 seeds | 8 mV max | model | 2.13 mV | 2.50 mV | 2.64 mV | 1.96 mV | calibration |
| DAC range, least of 6 seeds | 60 mV min | model | 81.0 mV | 93.5 mV | 65.7 mV | 70.9 mV | calibration |
| Offset after trim with the model's codes, LO running, worse of 2 seeds | 8 mV max | extracted | 2.07 mV | 2.29 mV | 2.75 mV | 1.74 mV | trim |
| Offset before trim, LO running, pins clamped, worse of 2 seeds | | extracted | 6.3 mV | 7.3 mV | 7.4 mV | 5.7 mV | trim |
| Model against transistors, conversion gain at LO 3.68 GHz | 1 dB max | model, extracted | 0.09 dB | 0.07 dB | 0.08 dB | 0.11 dB | model_gain |
| Input 1 dB compression (stretch) | -30 dBm min | model | -14.3 dBm | -14.3 dBm | -17.1 dBm | -14.2 dBm | linearity |
| Model's DAC step, typical devices | 3 mV max at tt | model | 2.70 mV | | | | calibration |
| Bias settling from enable or a supply ramp | 4 us max | schematic | 1.66 us | 2.19 us | 1.89 us | 1.27 us | bias_start |
| Beta multiplier loop gain | -3 dB max | schematic | -6.0 dB | -5.8 dB | -6.1 dB | -6.2 dB | loops |
| Inverter stage phase margin | 45 deg min | extracted | 93.4 deg | 92.9 deg | 92.8 deg | 93.9 deg | loops |
| Noise figure and S11 at ff, 1.08 V, 85 C, bcs passives | 4.5 dB, -10 dB max | extracted | | | | 3.97 dB, -10.5 dB | lna_noise, lna_match |
| Supply at cal_done after a 1 V/ms ramp and the enable pulse | 1.08 V min | schematic | 1.32 V | | | | power_up |
| Codes held through a 1.32 V to 1.08 V step | 1 | schematic | 1 | | | | power_up |
| Logic outputs unknown after reset, 37 checks | 0 | | 0 | | | | logic (Icarus) |
| Failed checks of the logic's self-checking bench around the model | 0 | model | 0 | | | | logic (Icarus) |
| Logic after the stock OpenROAD flow: violations, worst setup and hold slack at slow and fast with a 5 % derate | 0, 0 ns min, 0 ns min | routed | 0, 498.5 ns, 0.134 ns | | | | flow |

Power is a row at tt only, and the other corners are shown for reference. The forward-biased well makes the LNA draw 4.2 mA at tt and 7.2 mA at ff_cold. The crossing at ff, 1.08 V, 85 C with bcs passives is kept as two rows of the project's configuration, because the first cut failed there.

The narrowest margins are the gain at ss_cold (0.4 dB on the extracted LNA) and the noise figure at ss_hot (0.06 dB). The schematic misses the architecture's 4.0 dB schematic target at ss_hot by 0.11 dB, because the headroom rule for the common-gate stack holds R_L to 590 ohm (design notes, Corners with room for layout and The drawn LNA). The startup run calibrates both channels on transistors with the LO parked. Its search starts 17.0 us after enable, each comparator strobe comes 3 us after its trial bit, and cal_done rises at 41.0 us, as in the model. With the LO running, the trim run holds the codes that the model found for the same corner and seed, and the offset after trim lands within about 1 mV of the model's residual. The compression figure follows the RF path's currents and leaves out the baseband swing, which a hand estimate puts near -32 dBm at tt (datasheet, Linearity).

## The drawn LNA

The LNA core is 313.8 by 147.4 um (46,254 um2), most of it MIM. The common-gate pair and the two inverters are interdigitated checkerboards with dummies at the row ends, the plates are mirror-symmetric about the centre line, the two sides' load and bias resistors sit side by side at the centre, and the feedback resistors lie mirrored under the coupling plates. `signoff run signoff/lna.toml` runs the kit's KLayout DRC (no errors), Magic and netgen LVS (a match) and a capacitance extraction (718 fF of wiring), and holds the noise row on the LNA alone with its real loads: 3.76, 4.44, 4.02 and 3.29 dB at tt, ss_hot, ss_cold and ff_cold. Two planted faults are caught there: the cross-coupling capacitors taken to their own side in schematic and drawing (the noise row, 19.8 dB), and a neutralising plate wired to its own side's source (LVS).

![LNA layout](doc/lna_layout.png)

The picture is drawn from build/layout/lna.gds by `make layout-plot`.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF from a 100 ohm differential source, AC-coupled inside |
| lo2x_p, lo2x_n | input | LO at 3.61 to 3.76 GHz, DC-coupled CML levels (0.4 Vpp a side around vdd - 0.3 V); parked by holding the two sides apart |
| cal_clk | input | 500 kHz calibration clock, CMOS levels |
| enable | input | high: bias starts, calibration runs once, codes then hold; low: every block off and the logic in reset with mid-scale codes |
| bb_ip, bb_in, bb_qp, bb_qn | output | I and Q differential baseband, first pole 400 kHz, each pin loaded by 2 pF |
| cal_done | output | high from the end of calibration until enable falls |
| code_i[5:0], code_q[5:0] | output | offset DAC codes, offset binary, 100000 before calibration |
| vdd, vss | supply | one 1.2 V supply, 1.08 to 1.32 V, shared with the modem's logic |

The comparators draw no static current and are clocked only during the search, so they are idle whenever the logic is in reset. Every other block has its own power-down switch.

Enable must stay low until vdd has reached 1.08 V. The bias and bias_ok come up near 0.6 V, so a calibration that starts during a slow ramp finishes below the supply range. After a ramp with enable held high, the modem must pulse enable low once vdd is in range. bias_ok only starts the logic's initial wait, and a supply step after calibration does not disturb the codes.

## Calibration sequence

The logic resets on enable low and releases through two flip-flops. It waits for bias_ok (synchronised), then four cycles of cal_clk. It searches I and Q in parallel from the MSB, one bit every two cycles. A rising edge stores the last decision and sets the next trial bit, and the comparators fire on the falling edge in the middle of the next cycle, 3 us after the trial. During the search one extra DAC unit sinks from the n side, so the search rounds. The LSB is stored on the thirteenth rising edge of the search, when cal_done rises, about 40 us after enable.

## Using it

The project needs these tools: ngspice 45 with d_cosim and Icarus support, Icarus Verilog 13, KLayout's Python module with the IHP SG13G2 PCells (found through $PDK_ROOT), Python 3 with pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification over the corners and mismatch, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed on signoff/pending.

| Command | What it does |
|---|---|
| `make startup` | the main job: the whole receiver from enable at the typical corner, two mismatch seeds, printing the offsets before and after trim, the codes and the time of cal_done |
| `make test` | the tests of the measurement code, the loop arithmetic and the records |
| `make layout` | draws the LNA into build/layout/lna.gds; `make layout-plot` redraws doc/lna_layout.png |
| `make sim BENCH=gain CORNER=ss_hot` | one bench at one corner |
| `make sim BENCH=dac` (also comparator, lo_path) | a block bench: DAC range and step, comparator decisions at 0.5 mV, LO path phase, swing and switch margins; these hold no row of their own |
| `make signoff` | `signoff run` on the receiver's configuration |
| `make crossings` | each block's shortest bench once at the seven crossings of bench/crossings.toml, into runs/crossings.md |
| `make mismatch` | the 30-seed records of bench/mismatch.toml into runs/: comparator offset, DAC step and range, offset before trim with the LO parked and running |
| `make mismatch_calibration` | the calibration bench over 12 seeds at each corner, into runs/calibration.md |
| `make linearity_sweep` | the linearity bench at each corner and the model's gain against input power, into runs/linearity.md |
| `make datasheet` | the curve benches of bench/curves.toml at the four corners and the datasheet's plots in doc/; it installs matplotlib into a venv under build/ |
| `bash .ci/run` | what CI runs: build, layout, tests, signoff on every configuration, then the pending list and the CPU time; it fails on SIGNOFF FAIL or ERROR |

## Records

These are outside CI. Each file in runs/ names the command that made it.

| Record | Command | What it shows |
|---|---|---|
| runs/crossings.md | `make crossings` | each block's shortest bench at seven crossings of process, supply, temperature and passives; every limit of the specification holds, and six figures miss the architecture's tighter schematic targets with the drawn LNA: the noise figure at 85 C and 1.08 V (4.41 dB at ss with bcs passives, 4.06 dB at ff with wcs), S11 at 85 C and 1.08 V with bcs passives (-10.5 dB at ff, -10.6 dB at ss), the gain at ss, 1.08 V, -20 C with typical passives (29.4 dB) and the on-switch margin at ff, 1.08 V, 85 C (24 mV) |
| runs/comparator_offset.md | `make mismatch_comparator` | comparator input offset over 30 seeds: sigma 1.08 mV at tt and 1.07 mV at ss_cold |
| runs/dac_step_range.md | `make mismatch_dac` | DAC step and range over 30 seeds: the range is 63.0 mV on average and 61.2 mV at least at ss_cold, and the largest step 2.95 mV at ss_hot |
| runs/offset_lo_parked.md | `make mismatch_offset_parked` | offset before trim with the LO parked over 30 seeds: sigma 12.4 mV at tt and 11.6 mV at ss_hot, 39.5 mV for the mean plus 3 sigma |
| runs/offset_lo_running.md | `make mismatch_offset_running` | offset before trim with the LO running over 30 seeds at each of the four corners: the mean sits 4.8 to 10.0 mV below zero (the LO itself adds it), the sigma is 2.9 to 4.0 mV, and the mean plus 3 sigma is at most 22.6 mV (Q at ss_hot), 38 % of the 60 mV range; the least DAC range over its seeds is 61.2 mV at ss_cold, where this spread is 19.0 mV. Its pins are free and start at the parked offset, which moves each figure by 4 to 10 % of that offset |
| runs/calibration.md | `make mismatch_calibration` | the model's calibration over 12 seeds at each corner: the residual after trim is at most 3.35 mV (tt, seed 7) and 1.3 to 1.6 mV on average, the DAC range at least 65.7 mV (ss_cold), and cal_done comes 41 us after enable at every seed |
| runs/linearity.md | `make linearity_sweep` | the model's gain against input power: it rises by up to 3.5 dB before it falls, and the 1 dB compression point is -14.3 dBm at tt and -17.1 dBm at ss_cold; the table stops at the fit's upper level |

## CPU time

The whole CI run (`bash .ci/run` on a clean clone of commit 4987b5e, with ../shared beside it, an empty HOME and CI=true) took 119.6 CPU-minutes, 17.6 minutes on 8 cores, against the 150 CPU-minutes that keep a 2-core machine well inside CI's two hours. The receiver's configuration takes nearly all of it, and the LNA's own configuration, with DRC, LVS, extraction, its noise row and its two faults, about 1 CPU-minute. The command benches below print their own CPU time, from that run. The deck benches' times are per run at tt, measured with `signoff sim` and /usr/bin/time before this work (psrr, gain and startup have since taken 10 to 38 % fewer steps, design notes, Receiver and logic).

| Bench | Runs in signoff | CPU per run |
|---|---|---|
| calibration (parameter run and the model) | 25 (4 corners, 6 seeds, and tt for the DAC step) | 77 s |
| trim (parameter run, the model, held run) | 8 (4 corners, 2 seeds) | 98 s |
| model_gain (LNA and LO-path benches, receiver gain at 3.68 GHz) | 4 | 133 s |
| linearity (three RF levels, the model) | 4 | 45 s |
| flow (OpenROAD, slow and fast timing) | 1 | 102 s, from a direct run of flow/run.sh |
| psrr | 12 (4 corners, 3 seeds) | 175 s |
| gain (both LO edges) | 4 | 304 s |
| startup | 2 (tt, 2 seeds) | 208 s |
| power_up | 1 | 134 s |
| bias_start | 4 | 6 s |
| loops | 4 | 5 s |
| lna_noise, lna_match | 5 each (4 corners and the crossing) | 2 s |

The planted DAC fault reruns one calibration run at tt. The extracted LNA roughly doubles the time of a whole-receiver run (314 devices and 272 wiring capacitors against 32 devices in the schematic). Outside CI, `make crossings` took 30 minutes on 3 cores, `make mismatch` about 4.5 CPU-hours, `make mismatch_calibration` about 70 CPU-minutes, `make linearity_sweep` about 4 CPU-minutes and `make datasheet` about 57 CPU-minutes.
