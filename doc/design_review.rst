Design review
=============

The plan was reviewed before and during the first transistor cut, and again after it. Each row is one failing case,
worked by hand or by a short simulation, with its fix and the run that now covers it. "Open" means
the covering part is not built yet and the case stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Mixer loads of 6 kohm at 0.1 mA drop 0.64 V; at ss_hot the output falls to 0.2-0.3 V and the
       mixer leaves saturation
     - serious
     - 50 uA a side into 6 kohm (0.3-0.34 V drop); output window written relative to vdd;
       comparator works from 0.55 V to 1.1 V
     - gain bench prints the mixer and switch operating points at every corner; comparator bench at
       0.55 V and 1.1 V common mode
   * - A CML driver's high level of vdd pushes the on switch out of saturation
     - serious
     - LO drivers AC-coupled by MIM into the switch gates, DC level from the mixer's own bias
     - gain bench (switch margin, gate swing) at every corner; lo_path bench
   * - A constant-gm DAC loses range at -20 C (45-61 mV)
     - serious
     - DAC fed from a weak-inversion PTAT leg with an rppd resistor that matches the loads
     - bench/dac.sp at every corner (62.5 mV at ss_cold); dac_range row open until the calibration
       bench exists
   * - A truncating search and a 2 us settling window give 9.4 mV at 3 sigma
     - serious
     - rounding unit during the search, comparator fired 3 us after the trial bit, LSB stored on the
       thirteenth edge, comparator sigma at most 1.8 mV
     - startup row (1.0 and 1.5 mV after trim at tt); edge timing printed by the startup run
       (search at 17.0 us, cal_done at 41.0 us); offset_residual open until the model exists
   * - Offsets through one nominal resistance drop the load mismatch, and switch currents alone drop
       the DAC
     - serious
     - each side's switch plus DAC current times its own resistance from the same run
     - tests/test_figures.py (known mismatched pair in both signs, garbled and missing input);
       startup and trim benches
   * - A supply ramp with enable high leaves the logic in any state
     - serious
     - logic reset from enable; bias_ok synchronised and awaited before the wait; port rule that
       enable stays low until vdd is in range and is pulsed after a ramp with enable high
     - bias_start ramp case with the logic co-simulated; power_up bench (second review, case 2)
   * - Without a cascode, C_gd lowers 1 + A and the ss_hot NF reaches 4.4-5.1 dB
     - serious
     - cross-coupling MIM of about 60 times the gate load (A = 0.96); neutralising MIM kept small
       (6 fF), because a full one loaded the drain and raised the NF
     - lna_noise at every corner (3.96 dB at ss_hot, schematic)
   * - The LO-parked offset from an undersized transconductor pair saturates the DAC one seed in five
     - serious
     - the pair is 24 um by 0.25 um; with AC-coupled switch gates a parked LO leaves all four switches
       half on, so the parked offset comes from the switches and loads (12 mV sigma over 24 seeds with the first pair of 15 um by 0.4 um; not rerun since)
     - startup row, two seeds (5.3 and 7.5 mV before trim)
   * - A row with a lone maximum passes on a dead circuit
     - minor
     - every bench checks bias and mixer currents, the LO toggling where it runs, and prints no
       figure otherwise; the LO-running benches start the divider from a nodeset
     - every bench
   * - Codes after enable falls and rises again were not defined
     - minor
     - enable low resets the codes to mid-scale; the next enable calibrates again
     - power_up bench (cal_done falls with the enable pulse and the search reruns)
   * - Self-biased inverters drew current with enable low
     - minor
     - every block has a power-down switch
     - power-down current measured block by block while designing, at tt on the schematic: LNA 9 nA,
       LO path with mixers and bias 0.19 uA, comparator 3 nA with its clock low (comparator bench);
       no receiver-level power-down run exists yet
   * - A beta multiplier with K = 4 has a positive loop gain near -3.5 dB
     - minor
     - designed for -4.5 dB or less
     - loops bench (-6.0 dB at tt)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At 85 C the usual noise figure refers the noise to a 358 K source and reads 0.6 dB low
     - serious
     - F = 1 + output noise with noiseless source resistors over G squared times 4kT0 R at 290 K,
       with G from the source EMF
     - lna_noise at every corner
   * - A slow supply ramp with enable high calibrates below the supply range and keeps the codes
     - serious
     - port rule that enable stays low until vdd reaches 1.08 V, and that a ramp with enable high is
       followed by an enable pulse
     - power_up bench: at 1 V/ms bias_ok rises at 0.6 V and the first cal_done at 0.64 V; after the
       pulse cal_done rises at 1.32 V (row recalibration_supply)
   * - Trim codes from block benches meet another mismatch draw in the whole receiver
     - serious
     - the model's per-seed parameters must come from benches that expand the whole receiver netlist
       first and in the same order, with one named device checked for the same threshold in each
     - open: calibration and trim benches wait for the model
   * - A dip of bias_ok after calibration erases the codes and recalibrates with RF present
     - serious
     - the logic resets from enable alone, and bias_ok only starts the initial wait
     - power_up bench: a step from 1.32 V to 1.08 V after cal_done holds cal_done and the codes
       (row codes_held); no dip of bias_ok was seen in this bias block
   * - No row holds the 400 kHz pole, so a factor of 2 in the MIM passes every row
     - serious
     - .ac of the baseband transimpedance with the switches steered, and the gain bench fails
       outside 280 to 520 kHz
     - gain bench at every corner

Review of the first transistor cut
----------------------------------

The landed first cut was run at the crossings, and the revised plan was read against the
specification and the tool. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff, 1.08 V, 85 C with bcs passives the common-gate pair is in triode (97 mV across it),
       S11 is -9.07 dB and the noise figure 4.13 dB; the MIM bottom plates make both worse
     - serious
     - R_L from 970 to 590 ohm, so (R_L + R_B) I is 0.635 V at tt; the bottom plates entered the
       schematics as wire loads until the LNA was drawn; a PMOS beside R_L was tried and dropped
       (design notes)
     - project rows nf_fast_hot_low and s11_fast_hot_low (ff_cold at 1.08 V and 85 C, extracted
       LNA); the crossing record
   * - The ss_cold gain (28.4 dB, 28.07 dB at the 3.76 GHz edge) leaves no room for layout, and
       the band edge is never simulated
     - serious
     - the gain bench takes the worse of the LO at 3.61 and 3.76 GHz; the inverter PMOS get a
       forward-biased well held one threshold below vdd, which doubles their current at ss_cold;
       the mixer coupling MIM went to 1 pF
     - gain row, both LO edges, extracted LNA; bench/figures.py tests of the worse edge in both
       orders
   * - The loops bench finds its probe and the inverter current by device names, which the
       extracted LNA renumbers
     - serious
     - the feedback resistor is found by its nets (out_p, inv_p), and the inverter current is the
       LNA supply current less the current into src_p and src_n from vss
     - loops bench on the extracted LNA at every corner; tests on a renumbered netlist in
       tests/cases
   * - A fault that must move a figure of the model, rerun over every corner and sample, would
       break the CPU budget
     - serious
     - this cut's faults aim at short benches (the LNA's circuit fault at lna_noise, its layout
       fault at LVS); the model's fault comes with the model
     - CPU time in the README
   * - The sweeps that the design rests on (mixer parked offset, comparator sigma) have no deck,
       and the crossing row quotes a figure of the first LNA sizing
     - serious
     - make targets with their decks (bench/mismatch.toml) and records in runs/; make crossings
       and runs/crossings.md; the stale row left signoff/pending
     - runs/comparator_offset.md, runs/dac_step_range.md, runs/offset_lo_parked.md,
       runs/offset_lo_running.md, runs/crossings.md
   * - The model's parameters lack the rounding unit, which would make the model's search truncate
     - minor
     - open: the model is not built
     - signoff/pending (model)
   * - The on-switch saturation margin at ff, 1.08 V, 85 C is 0.088 V against the plan's 0.15 V
     - minor
     - none; the gain holds there
     - the crossing record (gain bench's switch margin)
   * - Supply power follows the self-biased inverters, 12.6 mW at ff_cold against 8.2 mW at tt
     - minor
     - none; power is a row at tt only
     - gain bench's power at every corner, README results table

Review of the revised LNA
-------------------------

The revision that followed (a forward-biased well under the inverter PMOS, a smaller R_L, a larger
mixer coupling MIM) changes the plan, so it was read again by a reviewer who had no part in it, with
the specification, the plan, the revised circuit and the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the drawn LNA the gain is 27.91 dB at ss_cold with the LO at 3.76 GHz; the wiring on
       the inverter inputs, drains and outputs costs 1.7 dB of LNA gain
     - serious
     - wider inverters and a stronger well bias; 1 pF mixer coupling; 6.3 kohm mixer loads with the
       DAC current scaled to keep its step
     - gain row at every corner on the extracted LNA
   * - The loops bench stops on the drawn LNA, whose feedback resistors are four series segments
     - serious
     - the probe follows a series chain of resistor segments whose inner nets touch nothing else
     - loops bench on the extracted LNA; tests of a segmented chain, a tapped chain and two chains
   * - (R_L + R_B) I is 0.69 V at tt, not 0.63 V, because the pair carries 0.626 mA
     - moderate
     - R_L to 590 ohm, (R_L + R_B) I is 0.635 V at tt; a wider pair and inverters recover the
       noise figure
     - operating point of the pair printed by the review's deck; nf and s11 rows at ff, 1.08 V,
       85 C
   * - The gain bench's second LO edge starts with the DAC codes at 000000, because a second
       transient starts the logic table without its reset outputs
     - moderate
     - each transient of gain and psrr follows a reset, and both benches check that the codes stay
       at mid-scale in every window
     - gain and psrr benches (codes checked in each window)
   * - The forward-biased well is tied through a diode, not to vdd, so less current drawn from the
       well forward-biases the parasitic PNP
     - minor
     - the diode carries 4 uA, so its tie is near 9 kohm; no latch was shown without a substrate model
     - none
   * - The mixer transconductor margin is 46.6 mV at ss_cold against the plan's 50 mV
     - minor
     - none in this revision; the switch-gate level that would raise it lowers the on-switch margin
       at ff, 1.08 V, 85 C
     - gain bench's transconductor margin at every corner

Review of the model and the calibration benches
-----------------------------------------------

The model, its parameter run, the calibration and trim commands, model_gain, linearity, the logic's
self-checking bench and the logic's flow were read by one reviewer who had only the specification,
the plan, the project and the tool's help. The reviewer ran Icarus on mutated copies of the logic and
three ngspice runs of copied decks, and derived the rest by hand from the files and the tt runs.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim run read its currents with free pins that start at the parked LO's offset (15 mV on
       tt seed 1), so after trim read -0.47 and +1.61 mV where clamped pins give -1.58 and +0.45 mV
       and the model -1.58 and +0.53 mV
     - serious
     - the held run clamps its pins to their common mode as the parameter run does, and takes each
       load resistance with the clamp current subtracted
     - trim row at every corner; the model's residual is printed beside it
   * - The compression fit is on the probe's LNA gain at 2.3 GHz while the model scaled it with the
       in-band gain, which put the model's compression point about 2.5 dB low; the fit levels did not
       bracket the fall
     - minor
     - the model takes the LNA gain of the fit's own small-signal window, and the levels are -20
       and -14 dBm, on either side of the fall
     - linearity bench; runs/linearity.md with the measured changes beside the model's
   * - The logic bench returned without a failure when cal_done came before the thirteenth edge,
       so a logic that decides every cycle lost 315 of its timing checks
     - minor
     - an early cal_done is a failure
     - logic_bench row; a copy of the logic that decides every cycle now fails
   * - The calibration bench costs 84 to 128 CPU-seconds a run at tt, about 43 CPU-minutes for its
       25 runs against the plan's 30
     - minor
     - six strobes every 60 ns, the shorter window and the looser tolerance of the design notes,
       and a looser tolerance in psrr, gain and startup; 77 CPU-seconds a run and 119.6
       CPU-minutes for the whole CI run of 4987b5e
     - CPU time in the README

Third review: the signed-off receiver and the plan for band 5 and gain steps
---------------------------------------------------------------------------

One reviewer read the landed circuits, benches and extracted LNA and ran short copies of the benches,
a second measured the circuit in band 5 and with trial step resistors, and a third read the revised
plan. The rows for band 5 and the gain steps are open: those parts are not built, and signoff/pending
lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The gain row multiplies the node currents by the load alone, while each node also sees the
       switches' and DAC sinks' output resistance (79 to 107 kohm); the settled gain at ss_cold was
       about 27.9 dB, under 28 dB
     - serious
     - the gain bench steps the pins by 20 mV with the RF quiet, prints r_o for each side and takes
       the load in parallel with each channel's differential r_o; a current bleed into the
       transconductor drains raises the conversion by about 3 dB (design notes, Settled gain and the
       current bleed)
     - gain row and the project row gain_layout_room (29.5 dB) at every corner with both LO edges;
       tests/test_figures.py (settled resistance on either channel and side, missing or bad r_o)
   * - The compression figure leaves out the baseband swing, so -14.3 dBm is at least 16 dB
       optimistic
     - serious
     - the linearity bench clamps the pins at differential voltages from 0 to 0.6 V with the LO
       running, and the model settles its outputs on that table
     - compression row (stretch, printed as it stands); runs/linearity.md; tests/test_linearity.py
       and tests/test_model.py
   * - The settled definition alone lowers the least DAC range below 60 mV (58.8 mV on one of six
       seeds at ss_cold) and breaks the gain row
     - serious
     - the definition lands with its recovery: the model, model_gain, the parameter run and the trim
       run each take r_o from a pin step in their own run, the DAC's PTAT copy goes from 0.95 to
       1.01, and the bleed raises the gain
     - dac_range and dac_step rows; runs/calibration.md and runs/dac_step_range.md rerun;
       tests/test_model.py and tests/test_calibration.py (settled offsets, DAC range and gain)
   * - Band 5 has 7.5 to 9.3 dB more gain than band 3, so its swing-limited compression is near
       -40 dBm
     - serious
     - four gain steps in the inverter stage, and a band input only if the lowest step cannot reach
       -20 dBm in band 5
     - open: signoff/pending (band 5 and gain steps)
   * - The reference thesis' load and R_B knobs move the gain by under 4 dB
     - serious
     - steps as an output shunt and a feedback shunt in the inverter stage
     - open: signoff/pending (band 5 and gain steps)
   * - A mid-rail step switch has no gate drive at ss, 1.08 V, -20 C
     - serious
     - every step switch has its source at a rail, with DC blocked by a MIM where needed
     - open: signoff/pending (band 5 and gain steps)
   * - A resistor step against the inverter's output resistance cuts -10.4 dB at ss_hot for -6 dB at
       tt
     - serious
     - steps as ratios of like parts, or shown within their window at ss_hot and ff_cold
     - open: signoff/pending (band 5 and gain steps)
   * - With the feedback shunt closed, the output shunt cuts only 2 dB, so 00 lands near -14 dB
     - serious
     - 00 is sized and measured as its own state
     - open: signoff/pending (band 5 and gain steps)
   * - The loops bench breaks the 62 kohm chain, which leaves a 600 ohm feedback shunt closed and
       reads the return ratio about 40 dB low
     - serious
     - break the loop at the inverter gates in every step
     - open: signoff/pending (band 5 and gain steps)
   * - The receiver noise estimate counts the transconductors' gate-resistor noise at baseband
       (14.3 dB at tt)
     - minor
     - LNA and transconductor noise at 1.84 GHz into the switches with the (2/pi)^2 factor, devices
       after the switches at 100 kHz at the pins (bench/rx_noise.py)
     - rx_noise bench of bench/curves.toml at four corners; tests/test_rx_noise.py; datasheet, Noise
   * - tests/cases/lna_extracted.sp was an extraction output
     - minor
     - a 26-line netlist written for the test, with renumbered devices, one device as fingers and a
       segmented feedback resistor
     - tests/test_loops.py
   * - calibration, model_gain and linearity imported their run helpers from the loops bench
     - minor
     - bench/command_bench.py holds the command environment, the ngspice runs and the report
     - tests/test_command_bench.py (one error class across the modules)
