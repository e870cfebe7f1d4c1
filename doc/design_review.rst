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
       are listed as unmet with their figures; the ordered turn-off of finding 25 is the remedy
       we see.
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

Findings on the third landing
-----------------------------

The third reading ran the drawn and calibrated stage, its benches, the model and the logic on
cases they were not designed on. Most of its fixes are not built in this release; those rows say
so, and what stands meanwhile.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 25
     - On the extracted half A at ss_cold GATE has fallen to 0.20 V while boost_top is still at
       2.03 V and the bottom plate floats, so XMprecharge sees 1.91 V; at ff_cold the same drain
       forward-biases a junction by 0.33 V.
     - serious
     - Not built. The remedy is an ordered turn-off in which a slew-limited pull-down of the bottom
       plate leads and GATE follows it down (see finding 42).
     - ``stress`` and ``junction_bias`` (CI), unmet and listed in ``signoff/pending``.
   * - 26
     - With the bootstrap repaired on a trial schematic, PH2 and PH1E rise 112 and 163 mV above
       VDD at ss_cold, because CLK switches the output-side PMOS of a NOR stack.
     - serious
     - Not built: a final inverter on every clock output, with CLK on supply-side devices.
     - No row yet.
   * - 27
     - The CMFB resets its control node every sample with a sense share of 0.09, so the residues'
       common mode sits 71 mV below VCM at ss_cold and takes five conversions to get there.
     - moderate
     - Not built: a CMFB that keeps its correction from sample to sample.
     - No row yet; ``cmfb_phase_margin`` (CI) covers the present loop.
   * - 28
     - At ss, 85 C, 1.7 V with low passives the OTA's gain falls to 45.6 dB at +-472 mV.
     - moderate
     - Not built: the OTA sized for the constant-gm current at that crossing.
     - ``make crossings`` (ota_gain), listed as crossing_passives_low.
   * - 29
     - At ss_cold PH1B rises 0.26 ns before BSP falls, so the shared input is shorted to the taps
       and pulls them up to 58 mV towards mid-scale.
     - moderate
     - Not built: tap switches that close on a signal following GATE's discharge.
     - ``thresholds`` at every corner (CI); the taps recover before the strobe.
   * - 30
     - A ramp whose decisions go back after their first high still gives a threshold, and no
       search decision is checked against the threshold found.
     - serious
     - Not built.
     - No test yet.
   * - 31
     - Uncalibrated SNDR is already 61.1 and 61.7 dB at the slow corners, above the 60 dB row, so
       a calibration that does nothing passes it.
     - serious
     - Not built: tests of the SNDR script and a row on calibrated minus uncalibrated SNDR.
     - The fault ``swapped_unit_references_b`` fails ``sndr_calibrated`` (CI).
   * - 32
     - A still input at +0.11 V walks alpha from 1.03 to 1.28 and the output by 16 LSB in
       200,000 conversions.
     - serious
     - Not built: alpha's regressor less its region's running mean, updated only above 16 LSB,
       with rounded shifts.
     - No test yet.
   * - 33
     - calbench never rails one half alone, so a rail skip taken from one code only passes it.
     - moderate
     - Not built: phases at +-0.70 V and a code-driven case with B alone at a rail.
     - No test yet.
   * - 34
     - Every agreement input lies within 25 mV of a fit input of the same code, so residues
       beyond 240 mV are never compared.
     - moderate
     - Not built: agreement points 5 to 8 mV inside each threshold.
     - ``model_agreement`` at tt (CI) on the present points.
   * - 35
     - No settling test puts the worst error in the half that was not swung, and B's residue
       reaches only +-252 mV.
     - moderate
     - Not built.
     - ``settling`` (CI) on the present steps.
   * - 36
     - CI took 102 to 107 of its 120 minutes at the landings, 269 of 472 CPU minutes in the
       thresholds bench, with the flow started late.
     - serious
     - The locked rows list the longest runs first, and the thresholds bench runs in two parts of
       eight comparators (``part`` 0: j = -7 to 0, 1: j = 0 to +7). A cheaper flash conversion,
       shorter runs and a faster flow are not built.
     - The clean-clone CI wall time in the README.
   * - 37
     - ngspice ignores MF on the kit's MIM capacitor, so every MF above 1 simulates one unit.
     - serious
     - Not built.
     - No test yet.
   * - 38
     - Segment estimators started from zero at mu = 1/64 set a settling floor near 8,000
       conversions, since a mid-scale region sees about 4 % of the conversions.
     - moderate
     - Not built: shorter steps on a region's first visits.
     - No row yet.
   * - 39
     - Loaded with a step of 1, one stray conversion into a new region moves a still input's
       output by 2 LSB.
     - serious
     - Not built (it applies to the fix of finding 38).
     - No test yet.
   * - 40
     - A settling row at one fixed seed moves by a window or two from seed to seed.
     - moderate
     - Not built: the median over eight noise seeds.
     - No row yet.
   * - 41
     - A region that is never visited keeps its step at 0, and nothing in the registers shows it.
     - moderate
     - Not built: readable visit counts.
     - No test yet.
   * - 42
     - The plan's bootstrap turn-off, built as first written, lets enable beat the plate
       pull-down, and its crowbar dips the shared input 250 to 280 mV after PH1E.
     - serious
     - Not built: the ordered sequence, with a later strobe or a faster turn-off.
     - ``stress`` and ``junction_bias`` (CI), unmet and listed.
   * - 43
     - At ss_cold the noise trim search stopped on its bound, outputs 834 mV below VCM: half A
       read 110.7, not 149.6 uV.
     - moderate
     - Trims bracketed over the supply; fails beyond 5 mV from VCM.
     - ``noise`` (CI); ``tests/posts.test``.
   * - 44
     - The datasheet gave 4.41 mV comparator sigma, one comparator's spread, while the flash's
       comparators show 5.1 to 9.3 mV rms a sample.
     - minor
     - Datasheet and README state both figures.
     - ``comparator`` (CI); the records' thresholds runs.
