Design review
=============

The plan was reviewed before design by readers who had no part in it, and again after the first
landing, when the schematic was read and simulated block by block. Each reading worked concrete
cases through the design and reported only faults that it could show. The tables keep each
finding, its severity, the fix and the test or run that covers it. Figures marked CI come from the
clean-clone ``.ci/run`` that the datasheet records; the others name their make target.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 9 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - A differential-difference preamp carries j x 75 mV on both of its pairs, so the outer
       comparators (abs(j) >= 4) decide on tail mismatch at ss_cold and B's +375 mV threshold
       trips near +285 mV.
     - serious
     - Sampled front end on every comparator: 50 fF capacitors track the input, then move to taps
       8 + j and 8 - j, so the preamp sees Vin - j x 75 mV at a fixed common mode. LATCH 2 ns after
       PH1E. Ladder of 4 kohm.
     - ``thresholds`` on the flash itself at every corner and over 10 mismatch samples, and
       ``comparator`` at j = +7 over 30 samples (CI).
   * - 2
     - Transmission gates passing 0.9 V are near 25 kohm at ss_cold, so a 5 MHz full-scale sine
       lags 56 mV at its zero crossing, and A's eighth unit through such a switch gives a 35 mV
       input error.
     - serious
     - Bootstrapped NMOS sampling switches in both MDACs and the flash. A's eighth unit is two
       50 fF halves per side, one to VREFP and one to VREFN. Hold switches to VCM are lvt.
     - ``staircase`` at every corner (CI), and ``make sine`` at tt, ss_hot and ss_cold (README,
       runs outside CI).
   * - 3
     - A regular-threshold PMOS input pair at VCMI = 0.5 V leaves no tail headroom at ss_cold
       (its source would sit at 1.72 V on a 1.7 V supply).
     - serious
     - lvt PMOS input pair (L = 0.35 um) with VDD - VCMI - Vsg >= 0.2 V at ss_cold.
     - ``loop`` prints ``tail_headroom_v`` at every corner, 0.62 V at ss_cold, the lowest (CI).
   * - 4
     - The threshold ramp cost 140 to 170 CPU minutes per bench, past the CI budget.
     - serious
     - Coarse-to-fine threshold search, one comparator on the full ladder for the offset row,
       bias alone for start-up, and a measured CPU table.
     - The README's CPU table and the CI wall time. See also finding 11.
   * - 5
     - The redundancy budget was counted against the wrong range and left out the preamp's lag,
       so at the 10 mV offset limit the residue reached 524 mV.
     - moderate
     - The comparator samples on PH1E with the MDACs. The OTA must stay linear to +-300 mV per
       side at ss_cold and 1.7 V.
     - The own rows ``redundancy_linearity`` and ``redundancy_settling`` at every corner (CI);
       see finding 7.
   * - 6
     - The noise budget left out Cf and Cp and counted the averaging twice.
     - moderate
     - Corrected budget: the summing node holds kT(Cs + Cf + Cp).
     - ``noise`` (stretch row), with Cs + Cf + Cp measured on the circuit (finding 23).

Findings on the first landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 9 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 7
     - The OTA compresses at ss_hot inside the redundancy range: 49.1 dB at zero and 32.6 dB at
       +-236 mV per side, because the cascode-bias diode and the cascode ran at very different
       current densities and the folding node rose to 0.567 V.
     - serious
     - Each cascode gate comes from a replica of its cascode at the same current density,
       standing on a res_high_po drop that follows the sinks' and loads' saturation voltage
       through the constant-gm bias. The folding node sits 52 to 70 mV over the sinks' Vdsat at
       every corner, rather than at a fixed 0.40 to 0.45 V, because the sinks were widened to
       W = 4 um for a 0.6 V output at ss_hot. Gain 54.8 dB or more at zero and 51.6 dB or more
       at +-472 mV differential at every corner (``ota_gain`` unit bench).
     - ``redundancy_linearity`` and ``redundancy_settling`` at every corner (CI). At the crossing
       of ss, 85 C and low passives the gain falls to 45.6 dB at +-472 mV (``make crossings``);
       listed in the pending list.
   * - 8
     - The bootstrap overstresses its devices at turn-on: the plates fall to -0.7 V and
       XMrelease sees up to 2.6 V, because kill released a gate delay after the boost capacitor
       connected.
     - serious
     - A NOR pair makes enable and discharge that never overlap, and XMbottom holds the bottom
       plate until GATE is halfway up (hold is the inverse of kill_mid, which follows GATE).
     - Own rows ``stress`` and ``junction_bias`` at every corner on every device of half A's
       bootstraps, sampling and DAC switches. Three attempts are recorded in the failure notes.
       On the extracted half A, junction bias is met at three corners and reaches 0.33 V at
       ff_cold. Stress is not met: at turn-off GATE is still at IN + VDD while the plates and the
       discharge path move under it (1.91 V at ss_cold against 1.80 V), and at turn-on the bottom
       plate still dips below ground (1.99 V across XMbottom at ff_cold against 1.95 V). Both rows
       are listed as unmet with their figures; a two-step discharge is the remedy we see.
   * - 9
     - Settling was judged on a 250 mV residue, and read 0 for a dead half.
     - serious
     - Input steps from -597 to +597 mV and back, and -513 to +513 mV, each half swung to about
       +-290 mV. The script fails a residue more than 25 mV from 4 (Vin - Vdac) and a chosen
       swing under 200 mV.
     - ``settling`` at every corner (CI), and the post-script tests with a dead and a railed
       half.
   * - 10
     - The thresholds were measured off the flash, so the shared input's kickback onto the taps
       (about 26 fC a tap) was never seen.
     - serious
     - The flash itself with one shared input and its real loads, searched by successive
       approximation to a 4 mV bracket and a 1 mV ramp through it. The per-comparator rig stays
       as a make target.
     - ``thresholds`` at every corner and over 10 samples (CI). In the clean-clone run one
       sample's ramp started above its threshold, so the ramp now begins 1.5 mV below the
       search's bracket and takes eight steps.
   * - 11
     - Simulation cost four times what CI can hold: 21 to 26 s a whole-stage conversion, with
       the clock generator's 40 staggered transitions per edge costing as much as the rest.
     - serious
     - A clock generator whose outputs are each one gate or two from CLK or one of three ramp
       detectors (923 against 1,595 iterations per 100 ns, not the third that was aimed at), a
       38-FET comparator, and the staircase in four parts.
     - ``make cpu`` and the README's CPU table; the targets of 10 s and 3 s are listed where
       missed.
   * - 12
     - A's calibration step had the wrong sign.
     - serious
     - A's step is Delta(i+1,1) - Delta(i,2), segment 0 of each half the reference.
     - ``calbench`` plants unequal shifts of both signs in both halves and a gain mismatch;
       the planted fault ``cal_a_step_sign`` (A's step with the opposite sign) is caught (CI).
   * - 13
     - alpha had no usable error signal.
     - serious
     - A scaled before Delta is formed, error Delta - Delta(i,j), regressor b_A - 255.5.
     - ``calbench`` checks alpha against the planted ratio G_B/G_A; the planted fault
       ``cal_lms_on_delta`` (LMS on Delta itself) is caught (CI). See finding 24.
   * - 14
     - 13-bit words overflow, and a shift by 6 truncates the estimators to nothing.
     - serious
     - 14-bit words with one fraction bit, estimators with 10 fraction bits.
     - ``calbench`` holds inputs of +-0.8 V, where D_B must read 2303.5 and -255.5; the planted
       fault ``cal_13bit_words`` is caught there. ``calreset`` counts unknown output bits (CI).
   * - 15
     - The kit's capacitor mismatch is too small to exercise the correction table.
     - moderate
     - Planted unequal shifts in calbench, the paper's programmed unit errors as a make target.
     - ``calbench`` (CI) and ``make paper``, recorded in the datasheet.

Cases from further readings
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 16
     - A start-up time taken against the run's own final current is 0 when the bias never
       starts, because leakage is then the final value.
     - serious
     - ``startup`` takes the conducting current from a separate operating point at full supply,
       requires it between 10 and 30 uA (the design current is 20 uA), and counts until the
       ramped current stays within 2 % of it. A run that never gets there prints the time from
       90 % supply to the end of the run, which is over the limit.
     - The planted fault ``startup_kick_drain`` holds the bias off on a ramp and is caught at
       every corner (CI).
   * - 17
     - Settling, phase margin and model agreement are required extracted, but a schematic can
       meet them.
     - serious
     - mdac_a is a listed cell with its layout, so every whole-stage bench simulates its fresh
       extraction, and a missing extraction fails. Its own configuration holds DRC, LVS and
       ``mdac_a_phase_margin``.
     - ``signoff/mdac_a.toml`` and the models configuration (CI). The model's agreement waits for
       the model.
   * - 18
     - Input steps with no rise time in the settling, thresholds and comparator decks.
     - moderate
     - Every input step ramps in 200 ps through the 50 ohm source.
     - The decks themselves.
   * - 19
     - The post scripts' tests did not pin which half is worst: dropping one half's errors or
       taking the larger phase margin still passed, and the loop and noise scripts had no tests.
     - moderate
     - Each script has a case where A is worst and one where B is worst, known-answer loop and
       noise logs, and missing and garbled logs.
     - ``make test`` (CI).
   * - 20
     - 122 of the 168 uV noise figure came from a hand term with Cp at its budget, while the
       README called the whole figure an estimate from .noise.
     - moderate
     - The noise deck measures the summing node's whole capacitance, and the script says which
       part is calculated from it and which comes from .noise.
     - ``noise`` (stretch row, CI).
   * - 21
     - dac_half shared a file with dac_unit, so every run warned of redefined subcircuits.
     - minor
     - dac_half and the reference select logic (dac_select) have files of their own.
     - Every bench.
   * - 22
     - ``make staircase`` failed on a fresh machine because only ``.ci/run`` installed gnuplot,
       wrote over the committed plot, drew the residue drops as slanted lines and named no corner.
     - minor
     - The target installs gnuplot where it is missing, writes under build/, and the plot breaks
       its lines at segment edges and names the corner and what was simulated.
     - ``make staircase``.
   * - 23
     - The summing node carries more than the plan's 150 fF of parasitic capacitance.
     - moderate
     - None yet. The noise bench measures Cs + Cf + Cp, 1,465 fF on the extracted half A at tt,
       and most of Cp is the input pair's gate and its Miller share through the hold switches;
       about 105 fF is wiring. The feedback factor falls from 0.17 to about 0.14, which the
       settling and loop rows absorb.
     - ``noise`` prints Cp for each half (CI); listed as a finding.
   * - 24
     - alpha settles in 13,000 to 15,000 conversions on a full-scale sine for step sizes from 2^-19 to
       2^-23,
       because the regressor b_A - 255.5 averages about -64 and +64 over the two regions of an A
       segment, which couples alpha to the estimators; their slowest shared mode decays at about a
       quarter of the estimators' own rate.
     - moderate
     - None in the logic, which keeps the reviewed regressor. An alpha error d tilts both tables by
       about 128 d LSB a segment, a gain change rather than distortion, so the calibrated SNDR is
       met well inside 20,000 conversions. A regressor centred on each region (b_A - 191.5 and
       b_A - 319.5) settled alpha in about 3,000 conversions on a draft of the logic and is the
       remedy we see; it changes the reviewed scheme and is not built.
     - ``calbench`` checks the offsets after removing one common fitted tilt from conversion 6,000,
       and the tilt and alpha from conversion 16,000 (CI); the model rows (CI).
