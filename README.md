# azofrontend

azofrontend is an inductorless zero-IF receive front end for the LTE band 3 downlink (1805 to 1880 MHz, 200 kHz channel) on IHP SG13G2, for the NB-IoT modem of a wearable. A capacitor cross-coupled common-gate LNA with a self-biased inverter stage drives I and Q Gilbert mixers. The LO enters at twice the carrier and a CML divide-by-two makes the quadrature phases. Each mixer has rppd loads and a MIM capacitor that set the 400 kHz baseband pole, and a 6-bit current DAC that trims the baseband offset. At enable the bias starts, then a successive-approximation loop with one StrongARM comparator per channel calibrates the offset once, and the codes hold until the next enable.

The LNA follows the two-stage topology of *Narrow-Band IoT Receiver and Ultra Wide-Band Transmitter* (N. S. Patil, IIT Madras, 2022), chapter 3: a capacitor cross-coupled stage, which gives Gm_eff = (1 + A) gm and a noise factor near 1 + gamma/2 without an inductor, then a self-biased CMOS inverter. Here the first stage is common-gate, biased through rppd resistors.

The blocks are hand-written SPICE subcircuits on sg13_lv MOS, rppd and cap_cmim (circuit/), and the calibration logic is synthesisable SystemVerilog (rtl/). The logic runs inside the transistor simulations through ngspice's d_cosim and Icarus Verilog, with kit standard cells on both sides of the bridges.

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

Every figure below is from the schematic, because no block is drawn yet, and from the `signoff run signoff/azofrontend.toml` inside one `bash .ci/run` of this commit on a clean clone (the same figures come from `signoff sim signoff/azofrontend.toml BENCH --corner CORNER`). The specification takes nf, s11 and gain from the extracted LNA, so for those three rows these are schematic figures only. A row that is not met, or whose bench or part is not built, stands on signoff/pending with its reason and best figure.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LNA noise figure at 1.84 GHz | 4.5 dB max | 3.23 dB | 3.96 dB | 3.58 dB | 2.83 dB | lna_noise |
| S11, 1805 to 1880 MHz | -10 dB max | -13.1 dB | -11.5 dB | -12.6 dB | -13.5 dB | lna_match |
| Conversion gain at zero IF | 28 dB min | 35.9 dB | 32.0 dB | 28.4 dB | 37.8 dB | gain |
| I/Q gain mismatch (stretch) | 0.5 dB max | 0.004 dB | 0.033 dB | 0.107 dB | 0.021 dB | gain |
| Baseband pole, switches steered | 280 to 520 kHz | 408 kHz | 338 kHz | 340 kHz | 502 kHz | gain |
| Supply power, LO running | 12 mW max at tt | 8.23 mW | 5.80 mW | 3.71 mW | 12.6 mW | gain |
| Supply rejection at 100 kHz, worst of 3 seeds | -30 dB max | -44.4 dB | -42.1 dB | -39.1 dB | -45.6 dB | psrr |
| Offset after trim, startup, LO parked, 2 seeds | 8 mV max | 1.49, 1.03 mV | | | | startup |
| Offset before trim, startup, LO parked, 2 seeds | | 5.25, 7.54 mV | | | | startup |
| Offset before trim, LO running, worst of 2 seeds | | 6.55 mV | 9.67 mV | 6.73 mV | 4.74 mV | trim |
| Bias settling from enable or a supply ramp | 4 us max | 1.70 us | 2.23 us | 1.94 us | 1.30 us | bias_start |
| Beta multiplier loop gain | -3 dB max | -6.0 dB | -5.8 dB | -6.1 dB | -6.2 dB | loops |
| Inverter stage phase margin | 45 deg min | 98.5 deg | 97.2 deg | 97.3 deg | 99.0 deg | loops |
| Supply at cal_done after a 1 V/ms ramp and the enable pulse | 1.08 V min | 1.32 V | | | | power_up |
| Codes held through a 1.32 V to 1.08 V step | 1 | 1 | | | | power_up |
| Logic outputs unknown after reset, 37 checks | 0 | 0 | | | | logic (Icarus) |

The gain row has 0.4 dB of margin at ss_cold, where the constant-gm bias gives 6.9 uA instead of 10 uA and the LNA's self-biased inverters run at 1.08 V and -20 C. The ss_hot noise figure is within 0.04 dB of the 4.0 dB that the schematic is allowed before layout. Power is a row at tt only, and the ff_cold figure is shown for reference.

The startup run calibrates both channels on transistors with the LO parked. Its search starts 17.0 us after enable, each comparator strobe comes 3 us after its trial bit, and cal_done rises at 41.0 us. The trim row needs the codes that the model's calibration finds, so only the offset before trim is measured there yet.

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

The project needs these tools: ngspice 45 with d_cosim and Icarus support, Icarus Verilog 13, Python 3 with pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification over the corners and mismatch, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed on signoff/pending.

| Command | What it does |
|---|---|
| `make startup` | the main job: the whole receiver from enable at the typical corner, two mismatch seeds, printing the offsets before and after trim, the codes and the time of cal_done |
| `make test` | the tests of the measurement code and the loop arithmetic |
| `make sim BENCH=gain CORNER=ss_hot` | one bench at one corner |
| `make sim BENCH=dac` (also comparator, lo_path) | a block bench: DAC range and step, comparator decisions at 0.5 mV, LO path phase, swing and switch margins; these hold no row of their own |
| `make signoff` | `signoff run` on the whole configuration |
| `bash .ci/run` | what CI runs: build, tests, signoff on every configuration, then the pending list; it fails on SIGNOFF FAIL or ERROR |

## CPU time

The architecture's budget for CI simulations is 200 CPU-minutes. The whole CI run (`bash .ci/run` on a clean clone) took 35 to 38 CPU-minutes, 6.0 to 6.4 minutes on 8 cores, in the last two runs, nearly all of it in `signoff run`. An earlier run of the same benches, with other simulations sharing the machine, took 63.8 CPU-minutes and 10.5 minutes. The times per run at tt below are CPU time measured with `signoff sim`.

| Bench | Runs in signoff | CPU per run at tt |
|---|---|---|
| psrr | 12 (4 corners, 3 seeds) | 139 s |
| gain | 4 | 146 s |
| trim | 8 (4 corners, 2 seeds) | 84 s |
| startup | 2 (tt, 2 seeds) | 95 s |
| power_up | 1 | 188 s |
| bias_start | 4 | 9 s |
| loops | 4 | 4 s |
| lna_noise, lna_match | 4 each | 1 s |
