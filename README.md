# azofrontend

azofrontend is an inductorless zero-IF receive front end for the LTE band 3 downlink (1805 to 1880 MHz, 200 kHz channel) on IHP SG13G2, for the NB-IoT modem of a wearable. A capacitor cross-coupled common-gate LNA with a self-biased inverter stage drives I and Q Gilbert mixers. The LO enters at twice the carrier and a CML divide-by-two makes the quadrature phases. Each mixer has a PMOS bleed that carries about half of its transconductor current, rppd loads and a MIM capacitor that set the 400 kHz baseband pole, and a 6-bit current DAC that trims the baseband offset. At enable the bias starts, then a successive-approximation loop with one StrongARM comparator per channel calibrates the offset once, and the codes hold until the next enable.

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

Every row below comes from `signoff run signoff/azofrontend.toml` inside one `bash .ci/run` on a clean clone of commit 56f1dc3, whose circuits, benches and layout this commit keeps, unless its netlist says schematic. There the LNA is its extracted layout and every other block its schematic, and every figure of a whole-receiver bench contains the extracted LNA. A model row takes its parameters from transistor runs of the whole receiver at the same corner and seed. The schematic rows come from `signoff sim signoff/azofrontend.toml lna_noise lna_match --corner tt,ss_hot,ss_cold,ff_cold --schematic`, where the LNA schematic carries no wire loads. Every row of the specification is met, both configurations end SIGNOFF PASS, and signoff/pending holds only band 5 and the gain steps, which are not built yet.

| Row | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| LNA noise figure at 1.84 GHz | 4.5 dB max | schematic | 3.49 dB | 3.98 dB | 3.63 dB | 3.10 dB | lna_noise |
| | | extracted | 3.67 dB | 4.26 dB | 3.91 dB | 3.23 dB | |
| LNA noise figure, worst of 1805 to 1880 MHz (project row) | 4.3 dB max | extracted | 3.68 dB | 4.28 dB | 3.94 dB | 3.24 dB | lna_noise |
| S11, 1805 to 1880 MHz | -10 dB max | schematic | -13.6 dB | -13.0 dB | -13.5 dB | -13.3 dB | lna_match |
| | | extracted | -11.6 dB | -11.1 dB | -11.5 dB | -11.6 dB | |
| Conversion gain, settled, worse of the LO at 3.61 and 3.76 GHz | 28 dB min, 29.5 dB (project row) | extracted | 37.0 dB | 33.8 dB | 31.0 dB | 39.0 dB | gain |
| Node output resistance r_o, least of I and Q at both LO edges | | extracted | 62.5 kohm | 46.6 kohm | 82.0 kohm | 80.3 kohm | gain |
| I/Q gain mismatch (stretch) | 0.5 dB max | extracted | 0.019 dB | 0.089 dB | 0.139 dB | 0.038 dB | gain |
| Baseband pole, switches steered | 280 to 520 kHz | extracted | 393 kHz | 327 kHz | 327 kHz | 482 kHz | gain |
| Supply power, LO running | 12 mW max at tt | extracted | 9.95 mW | 6.73 mW | 4.33 mW | 15.7 mW | gain |
| Supply rejection at 100 kHz, worst of 3 seeds | -30 dB max | extracted | -47.9 dB | -44.1 dB | -43.2 dB | -48.7 dB | psrr |
| Offset after trim, startup, LO parked, 2 seeds | 8 mV max | extracted | 1.12, 1.02 mV | | | | startup |
| Offset before trim, startup, LO parked, 2 seeds | | extracted | 10.5, 5.66 mV | | | | startup |
| Offset after calibration, worst of 6 seeds | 8 mV max | model | 2.56 mV | 2.06 mV | 2.59 mV | 3.10 mV | calibration |
| DAC range, least of 6 seeds, settled | 60 mV min | model | 74.7 mV | 82.0 mV | 62.6 mV | 67.0 mV | calibration |
| Offset after trim with the model's codes, LO running, worse of 2 seeds | 8 mV max | extracted | 2.75 mV | 1.99 mV | 2.16 mV | 2.47 mV | trim |
| Model against transistors, conversion gain at LO 3.68 GHz | 1 dB max | model, extracted | 0.04 dB | 0.01 dB | 0.11 dB | 0.12 dB | model_gain |
| Input 1 dB compression with the settled swing (stretch) | -30 dBm min | model | -30.6 dBm | -30.3 dBm | -27.1 dBm | -30.3 dBm | linearity |
| Model's DAC step, typical devices | 3 mV max at tt | model | 2.52 mV | | | | calibration |
| Bias settling from enable or a supply ramp | 4 us max | schematic | 1.70 us | 2.24 us | 1.95 us | 1.30 us | bias_start |
| Beta multiplier loop gain | -3 dB max | schematic | -6.0 dB | -5.8 dB | -6.1 dB | -6.2 dB | loops |
| Inverter stage phase margin | 45 deg min | extracted | 94.4 deg | 94.0 deg | 93.7 deg | 94.6 deg | loops |
| Noise figure and S11 at ff, 1.08 V, 85 C, bcs passives | 4.5 dB, -10 dB max | extracted | | | | 3.84 dB, -10.4 dB | lna_noise, lna_match |
| Supply at cal_done after a 1 V/ms ramp and the enable pulse | 1.08 V min | schematic | 1.32 V | | | | power_up |
| Codes held through a 1.32 V to 1.08 V step | 1 | schematic | 1 | | | | power_up |
| Logic outputs unknown after reset | 0 | | 0 | | | | logic (Icarus) |
| Failed checks of the logic's self-checking bench around the model | 0 | model | 0 | | | | logic (Icarus) |
| Logic after the stock OpenROAD flow: violations, worst setup and hold slack at slow and fast with a 5 % derate | 0, 0 ns min, 0 ns min | routed | 0, 498.5 ns, 0.134 ns | | | | flow |

The gain is the settled voltage gain that the pins would show: the mixer current from the windows, RF applied minus RF quiet, combined from I and Q in quadrature, times each load in parallel with its channel's output resistance r_o. The gain bench takes r_o in the same run from a 20 mV differential step of the held pins with the RF quiet, averaged over whole LO periods, and prints it for each side and each channel. r_o is 7 to 13 times the load, not the 20 times that the plan asks, because it comes from the switch pair's steering while both switches conduct (design notes, Settled gain and the current bleed). The lever for the gain is the transconductance instead: a PMOS bleed feeds about half of each transconductor's current into its drain node, which raised the settled gain at ss_cold from about 27.9 dB to 31.0 dB. The model, model_gain, the calibration bench's DAC range and the offsets take the same settled resistance, each from a pin step in its own run. The supply rejection bench alone still multiplies by the load, which reads it 0.5 to 0.8 dB high.

Power is a row at tt only, and the other corners are shown for reference. The crossing at ff, 1.08 V, 85 C with bcs passives is kept as two rows of the project's configuration, because the first cut failed there.

The narrowest margins are the least DAC range at ss_cold (2.6 mV over 60 mV), the noise figure across the band at ss_hot (0.02 dB under the 4.3 dB project row) and the compression point, which misses its stretch limit. The inverter NMOS now sit in 16 um fingers at minimum length, which brought the extracted noise figure across the band at ss_hot from 4.48 to 4.28 dB (design notes, The drawn LNA). The startup run calibrates both channels on transistors with the LO parked. Its search starts 17.0 us after enable, each comparator strobe comes 3 us after its trial bit, and cal_done rises at 41.0 us, as in the model. With the LO running, the trim run holds the codes that the model found for the same corner and seed.

The compression row includes the baseband swing. At zero IF an in-band tone lies below the 400 kHz pole, so the whole gain appears at the pins, and the linearity bench measures the node currents with the pins clamped 0.1 to 0.8 V apart under a -32 dBm tone with the LO running. The model settles its pins on that table, and the row misses its -30 dBm stretch limit at full gain, as the plan expected. A transistor check at tt with fast output plates, whose deck is not kept, compressed at -31.5 dBm, 0.9 dB below the model (datasheet, Linearity).

Not yet settled: the current bleed doubles the spread of the switch current with mismatch (67 to 113 uA a mixer at tt over 12 seeds), and the 12-seed calibration record lost its ss_cold sweep to a seed whose parameter run stopped with 'timestep too small' (design notes, Settled gain and the current bleed).

## The drawn LNA

The LNA core is 313.8 by 147.4 um (46,254 um2), most of it MIM. The common-gate pair and the two inverters are interdigitated checkerboards with dummies at the row ends, the plates are mirror-symmetric about the centre line, the two sides' load and bias resistors sit side by side at the centre, and the feedback resistors lie mirrored under the coupling plates. Substrate tie strips run below and above the common-gate pair, along the middle of the inverter channel, above the footer and across the bias column, so that every part of N+Activ lies within 20 um of a tie (SG13G2 layout rules, 7.2 Latch-up, rule LU.b). The kit's KLayout deck, which signoff runs, checks LU.b for each transistor's active as a whole, and it passes a long finger whose near end sits by a tie, so `make tie-reach` (layout/tie_reach.py, run in CI) checks every part. In the CI run that the CPU time section names it found none beyond 20 um, and every part lies within 15.2 um of a tie. `signoff run signoff/lna.toml` runs the kit's KLayout DRC (no errors), Magic and netgen LVS (a match) and a capacitance extraction (714 fF of wiring), and holds the noise row on the LNA alone with its real loads: 3.67, 4.26, 3.91 and 3.23 dB at tt, ss_hot, ss_cold and ff_cold, from the same CI run. Three planted faults are caught there: the cross-coupling capacitors taken to their own side in schematic and drawing (the noise row, 19.9 dB), a neutralising plate wired to its own side's source (LVS), and the inverter channel's tie strip left out (the tie reach check, which then lists six parts of the inverter NMOS fingers beyond 20 um).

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
| `make tie-reach` | lists each part of N+Activ in the drawn LNA that lies beyond 20 um of a substrate tie (rule LU.b, part by part), and fails if there is one |
| `make sim BENCH=gain CORNER=ss_hot` | one bench at one corner |
| `make sim BENCH=dac` (also comparator, lo_path) | a block bench: DAC range and step, comparator decisions at 0.5 mV, LO path phase, swing and switch margins; these hold no row of their own |
| `make signoff` | `signoff run` on the receiver's configuration |
| `make crossings` | each block's shortest bench once at the seven crossings of bench/crossings.toml, into runs/crossings.md |
| `make mismatch` | the 30-seed records of bench/mismatch.toml into runs/: comparator offset, DAC step and range, offset before trim with the LO parked and running |
| `make mismatch_calibration` | the calibration bench over 12 seeds at each corner, into runs/calibration.md |
| `make linearity_sweep` | the linearity bench at each corner and the model's gain against input power, into runs/linearity.md |
| `make datasheet` | the curve benches of bench/curves.toml at the four corners and the datasheet's plots in doc/; it installs matplotlib into a venv under build/ |
| `bash .ci/run` | what CI runs: build, layout, the tie reach check, tests, signoff on every configuration, then the pending list and the CPU time; it fails on SIGNOFF FAIL or ERROR |

## Records

These are outside CI. Each file in runs/ names the command that made it. runs/dac_step_range.md and runs/linearity.md were made on the circuits of this commit (the DAC record's bench holds no LNA). runs/calibration.md was made before the inverter channel's substrate tie was added to the drawn LNA (0.9 fF more wiring), and was not rerun. The crossings, the comparator record and the two offset records were made before the current bleed and the LNA's 16 um inverter fingers, and were not rerun.

| Record | Command | What it shows |
|---|---|---|
| runs/crossings.md | `make crossings` | each block's shortest bench at seven crossings of process, supply, temperature and passives; every limit of the specification holds, and six figures miss the architecture's tighter schematic targets with the drawn LNA: the noise figure at 85 C and 1.08 V (4.41 dB at ss with bcs passives, 4.06 dB at ff with wcs), S11 at 85 C and 1.08 V with bcs passives (-10.5 dB at ff, -10.6 dB at ss), the gain at ss, 1.08 V, -20 C with typical passives (29.4 dB) and the on-switch margin at ff, 1.08 V, 85 C (24 mV) |
| runs/comparator_offset.md | `make mismatch_comparator` | comparator input offset over 30 seeds: sigma 1.08 mV at tt and 1.07 mV at ss_cold |
| runs/dac_step_range.md | `make mismatch_dac` | the DAC block alone into its loads, with its own PTAT input, which runs about 10 % under the receiver's, and each side's settled output resistance as a resistor across the outputs, over 30 seeds: the range is 60.4 mV on average and 58.7 mV at least at ss_cold, so 8 of 30 seeds read under 60 mV there, and the largest step is 2.70 mV at ss_hot; the receiver's own range is in runs/calibration.md |
| runs/offset_lo_parked.md | `make mismatch_offset_parked` | offset before trim with the LO parked over 30 seeds: sigma 12.4 mV at tt and 11.6 mV at ss_hot, 39.5 mV for the mean plus 3 sigma |
| runs/offset_lo_running.md | `make mismatch_offset_running` | offset before trim with the LO running over 30 seeds at each of the four corners: the mean sits 4.8 to 10.0 mV below zero (the LO itself adds it), the sigma is 2.9 to 4.0 mV, and the mean plus 3 sigma is at most 22.6 mV (Q at ss_hot), 38 % of the 60 mV range; the least DAC range over its seeds is 61.2 mV at ss_cold, where this spread is 19.0 mV. Its pins are free and start at the parked offset, which moves each figure by 4 to 10 % of that offset |
| runs/calibration.md | `make mismatch_calibration` | the model's calibration over 12 seeds, settled: the residual after trim is at most 3.47 mV (ff_cold) and 1.4 to 1.8 mV on average, the DAC range at least 67.0 mV (ff_cold), and cal_done comes 41 us after enable at every seed; its ss_cold sweep stopped on seed 9 with 'timestep too small' and is missing |
| runs/linearity.md | `make linearity_sweep` | the linearity bench at each corner and the model's settled gain against input power: the 1 dB compression point with the swing is -30.6 dBm at tt and -27.1 dBm at ss_cold |

## CPU time

The whole CI run (`d=$(mktemp -d) && git clone -q . $d/proj && cp -r ../shared $d/ && cd $d/proj && time bash .ci/run` on commit 56f1dc3) passed and took 126.1 CPU-minutes (user plus sys: 125 min 19.8 s and 47.4 s), 19.1 minutes on 8 cores, inside the 150 CPU-minutes that the project allows. A 2-core machine would need about 63 minutes at this pace, inside CI's two hours. The run of f31b241, with the same benches and figures and an empty HOME, took 138.1 CPU-minutes on the same machine. The run of 13e66c9, with the same benches, took 195.3 CPU-minutes (28.8 minutes on 8 cores) in an earlier session, where each command bench took about 1.5 to 1.8 times as long a run. The benches are the same, so that difference comes from the machine that each run had, its speed or its load, which was not measured: on a machine like that one the run would exceed the budget again. The run of 4987b5e took 119.6 CPU-minutes. The command benches print their own CPU time.

| Bench | Runs in signoff | CPU per run, 56f1dc3 | CPU per run, 13e66c9 |
|---|---|---|---|
| calibration (parameter run and the model) | 25 (4 corners, 6 seeds, and tt for the DAC step) | 59 s | 104 s |
| trim (parameter run, the model, held run) | 8 (4 corners, 2 seeds) | 97 s | 150 s |
| model_gain (LNA and LO-path benches, receiver gain at 3.68 GHz) | 4 | 182 s | 292 s |
| linearity (probe levels, clamped windows at -32 dBm, the model) | 4 | 230 s | 385 s |
| loops | 4 | 2.8 s | 5 s |

The command benches took 65.0 CPU-minutes of the run of 56f1dc3, and the rest, about 61 CPU-minutes, went to the deck benches (gain, psrr, startup, power_up, bias_start, lna_noise, lna_match), the tests, the flow and the planted faults. The growth since 4987b5e comes from the linearity bench's 34 ns wait for the bias to follow a large tone and its eight clamped windows, from the pin steps in the gain, LO-path, parameter and held runs, and from the current bleed, which slows every LO-running run. The levers, should the budget be missed again, are fewer clamped windows or a shorter wait in linearity, and the receiver gain run inside model_gain at one LO edge without its pin step, which the plan allows. They have not been tried. Outside CI, `make mismatch_calibration` took 73 CPU-minutes for its three corners that finished and `make mismatch_dac` 14 CPU-minutes (their records give each sweep's time). `make datasheet` was run once, before the inverter channel's substrate tie was added, and its time was not measured.
