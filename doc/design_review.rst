Design review
=============

The plan was reviewed twice before and during the first transistor cut. Each row is one failing case,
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
