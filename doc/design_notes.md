# Design notes

Each entry is a failure met while the first transistor cut was built, with its cause and the fix that went in. Every figure is from the schematic at the corner named. Figures come from the block's own bench (lna_noise and lna_match for the LNA, lo_path for the LO path and mixer, bias_start, dac and comparator for the bias, DAC and comparator), or from the receiver benches (startup, trim, gain, psrr, loops) where they name one. Run them with `make sim BENCH=... CORNER=...`. The mismatch sigmas of the mixer offset and of the comparator come from fixed-seed sweeps of the block alone. Those sweeps were run by hand while designing, and their decks are not in the repository.

## LNA

- **Noise and match missed on the first cut** (NF 3.98 dB at tt, 5.06 dB at ss_hot, S11 -10.8 dB). The cross-coupling gain A was only 0.89, because the source swings opposite to the gate and C_gs counts twice in the capacitive divider. The cross-coupling MIM went from 1.5 pF to 7.3 pF (about 60 times the gate load), which gives A = 0.96.
- **Inverters starved at 1.08 V.** Each drew about 0.1 mA at ss_hot and dominated the noise. They were widened to 48 um NMOS and 64 um PMOS, and the LNA draws 2.92 mA at tt.
- **S11 limited by input capacitance.** The common-gate source node sees about four times C_gs plus the series coupling capacitor. The coupling went to 15 pF a side, and the device width was traded between 80 and 96 um.
- **Full neutralisation raised the noise.** A neutralising capacitor near C_gd (45 fF) gave 4.18 dB at ss_hot, against 4.07 dB with 9 fF, because it loads the drain more than it cancels once C_c is 60 times the gate load. We kept 6 fF.
- **Common-gate pair near triode at ss_hot.** R_L is 970 ohm and R_B 390 ohm; a larger R_L gave no noise gain there.
- **Liveness check lost after .ac.** The operating-point vector is gone once the .ac plot is current, so the check always failed. The bench keeps the result in a variable.

## LO path and mixer

- **Divider never toggled.** 4 um hold pairs with 0.55 kohm loads had a loop gain near 1, so the operating point sat at the balanced point even with a nodeset. The hold pairs are 16 um and the loads 836 ohm.
- **Latch tail starved at ss_hot.** The stacked tail sat at 0.15 V and gave 0.45 mA instead of 0.6 mA. Wider pairs, low-density 2 um reference fingers and higher mirror ratios fixed it.
- **Tail currents 20 % high.** A 1 um reference finger was mirrored into 5 um tail fingers. The fingers are now of equal width.
- **I/Q phase 91.1 deg.** A 5 fF wire load was on Q only. The wire loads are now equal on I and Q.
- **Transconductor drain at 0.15 V.** The switch gate level taken from the ib port was too low. A separate PMOS-fed branch now sets it at the transconductor V_GS plus ib times 16 kohm.
- **Parked offset sigma 17 mV.** At L = 0.13 um the kit's length spread dominates the switch mismatch, and width did not help. The switches are at L = 0.25 um.
- **On-switch margin 0.127 V at ss_hot.** The switch gate level was too high. The shift resistor went from 33 kohm to 16 kohm.
- **Mixer current 22 % short at ss_cold.** The replica diode ran at a much higher drain voltage than the transconductors. A switch finger is now stacked on the replica.
- **Gate swing 0.447 Vppd at ss_cold.** The constant-gm bias gives 0.69 of its nominal current at cold. The driver loads went to 875 ohm and the latch loads to 836 ohm, which gives 0.58 Vppd.
- **AC-coupled switch gates have no parked state.** With the LO parked, all four switches sit half on, so transconductor mismatch cancels and the parked offset comes from the switches and loads. A sweep of the mixer alone over 24 seeds, with the first transconductor pair, gave about 12 mV sigma parked. The two startup seeds read 5.3 mV and 7.5 mV before trim. psrr has a single parked state.

## Bias, DAC and comparator

- **PTAT start-up never released.** The leg ran at 5.3 uA because its gate node sits near 0.2 V in weak inversion, and a core-sized sense device could not pull the sense node low. The sense device is scaled to the leg's current density.
- **DAC range 58.5 mV at ss_cold.** DIBL in the PTAT output device, whose drain followed vdd, raised the PTAT voltage by 7.5 % from 1.08 to 1.32 V. A cascode biased from a diode stack took the supply effect to 0.5 %.
- **DAC step 3.03 mV at ss_hot on one seed.** The unit was lengthened from 16 to 32 um, and the PTAT resistor trimmed to keep the ss_cold range.
- **PTAT start took 2.5 us at ss_hot.** The start-up kick was limited by its pull-up. A smaller sense device and half the pull-up give 2.23 us.
- **Comparator repeated its last decision.** The NAND input load depends on the SR latch state and biased the regeneration nodes. Kit buffers now isolate the latch nodes.
- **Comparator offset near 3 mV sigma.** The latch NMOS dominated, and a strong tail collapsed the pair before the latch fired. A weak tail, 16/1 um latch NMOS and a 40/1 um input pair give 1.1 mV sigma over 24 seeds at tt.
- **DAC range and step cannot both meet a pure PTAT target of +/-80 mV.** 80 mV at 27 C is a 3.04 mV step at 85 C. The DAC is set to 76.5 mV at tt, so the step stays under 3.0 mV.

## Receiver and logic

- **Gain 24.8 dB at ss_cold, below the 28 dB row.** The constant-gm core gives 6.9 uA instead of 10 uA at -20 C, so the mixers ran at 36 uA a side, and the LNA's self-biased inverters carried 0.10 mA each at 1.08 V. The lv NMOS threshold rises toward minimum length (0.48 V at 0.13 um, 0.39 V at 0.25 um at ss_cold), so the inverter NMOS went to 40 um at 0.2 um (0.15 mA at ss_cold) and the PMOS to 48 um. The mixer pair went from 15 um at 0.4 um to 24 um at 0.25 um, the same area with 24 % more gm at ss_cold and less gate capacitance. The gain is now 28.4 dB at ss_cold. This was the first attempt at the row.
- **Wider inverters lowered the gain.** At ss_cold the first stage is limited by the capacitance at the common-gate drain, so 1.5 to 2.5 times the inverter width cost more than its current returned (18.0 dB fell to 16.8 dB).
- **Inverter NMOS at 0.25 to 0.3 um raised the ss_hot noise figure to 4.01 to 4.14 dB.** 0.2 um and a 2.9 pF coupling capacitor give 3.96 dB.
- **A larger mixer pair cost LNA gain.** 30 um at 0.3 um lost 1.4 dB of LNA gain through its gate load, which 24 um at 0.25 um avoids.
- **A first bias copy for the new pair gave 16 % more current,** which would have taken the ss_hot output drop near 0.43 V. The copy is trimmed to 5.3 um.
- **Search biased high instead of rounding.** The rounding unit first sank from out_p. The search keeps a bit while the trial residual is positive, so the final residual lay between one and three units above zero (2.5 mV after trim on one startup seed). The unit now sinks from out_n, which leaves the residual within half a step.
- **Clock counted twice in d_cosim.** The receive bridge had a dead band, so Icarus saw 0, x, 1 on every rising clock edge, which is two rising edges. The search ran in 12 us instead of 24 us. The bridge has one threshold now.
- **Co-simulated logic runs once a process.** An .op or .ac before the transient used up the Icarus instance, so the transient saw codes 000000 (13.4 uA of DAC current on one side, about 80 mV of false offset) or failed on mismatched input counts. trim runs one transient and takes the load resistances from its first point, with the real logic held in reset. gain and psrr need an .ac too, so a constant table of the reset state stands in for the logic there, with the clock held low.
- **Logic left unknown with enable high from the start.** Without an edge on enable the registers never reset in Icarus. The LO-running benches load the logic built with HOLD_RESET, whose wrapper drives enable from unknown to low at 1 ns.
- **Divider balanced at the receiver's operating point.** gmin stepping drops the nodeset, so the parked divider came out balanced. psrr holds it with 2 kohm to ground during its .ac only. With the LO running the divider starts on its own, and gain and trim check that it toggles.
- **False psrr miss at ss_cold.** With a 6 ns wait, one seed read -26.4 dB because a start-up residue in the LO path differed between the two supply levels. The windows now start 48 LO periods (13 ns) after the LO starts, and the seed reads -39.2 dB.
- **Loop margin read from a driven RF port.** A first margin deck kept the 1 V AC source at the RF input, which gave 66 deg. With the source quiet the margin is 98 deg, which the loops bench reproduces.
- **Phase margin arithmetic accepted a loop of the wrong sign.** 180 deg minus the absolute phase gave 127 deg for positive feedback. The loops bench now requires the phase at the bottom of the sweep to be near 0 deg for the LNA and near 180 deg for the bias loops.
- **Parked LO pulse slowed every run.** A flat pulse source still puts a breakpoint at each of its edges, which held the time step near 15 ps through the whole 47 us startup run. The parked LO pulse gets a one-second period.
