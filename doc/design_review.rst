Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete cases
through it and reported only faults that they could show. The table keeps each finding, the fix that
went into the plan, and the test or run that covers it today. A second reading of the plan and the
specification later raised three more cases, listed after it.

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
     - ``thresholds`` at every corner (j = -7 to +7) and ``comparator`` at j = +7. Worst B
       distance from midway 2.5 mV over the corners and 16.5 mV over 10 mismatch samples; offset
       sigma 6.8 mV over 30 samples (schematic).
   * - 2
     - Transmission gates passing 0.9 V are near 25 kohm at ss_cold, so a 5 MHz full-scale sine
       lags 56 mV at its zero crossing, and A's eighth unit through such a switch gives a 35 mV
       input error.
     - serious
     - Bootstrapped NMOS sampling switches in both MDACs and the flash. A's eighth unit is two
       50 fF halves per side, one to VREFP and one to VREFN. Hold switches to VCM are lvt.
     - ``staircase`` at every corner (worst 5.65 mV at ss_hot), and ``make sine`` (a near-Nyquist
       full-scale sine on the whole stage, reconstructed samples against a fitted sine): worst
       error 5.9 mV at tt. The ss_hot and ss_cold sine runs are not run yet and are listed.
   * - 3
     - A regular-threshold PMOS input pair at VCMI = 0.5 V leaves no tail headroom at ss_cold
       (its source would sit at 1.72 V on a 1.7 V supply).
     - serious
     - lvt PMOS input pair (L = 0.35 um) with VDD - VCMI - Vsg >= 0.2 V at ss_cold.
     - ``loop`` prints ``tail_headroom_v`` at every corner: 0.61 V at ss_cold, the lowest. The
       ``settling`` and ``loop`` rows are met at ss_cold.
   * - 4
     - The threshold ramp cost 140 to 170 CPU minutes per bench, past the CI budget.
     - serious
     - Coarse-to-fine threshold search, one comparator on the full ladder for the offset row,
       bias alone for start-up, and a measured CPU table.
     - CPU record in the README. The thresholds bench gives every comparator its own input and
       drivers on the shared ladder, so all 15 thresholds are searched in the same 23
       conversions. Measured conversions cost 7 to 22 times the plan's estimate, and CI takes
       about 36 to 38 minutes on 8 cores; that overrun is listed.
   * - 5
     - The redundancy budget was counted against the wrong range and left out the preamp's lag,
       so at the 10 mV offset limit the residue reached 524 mV.
     - moderate
     - The comparator samples on PH1E with the MDACs. The OTA must stay linear to +-300 mV per
       side at ss_cold and 1.7 V.
     - ``make segment``: one half's code held while its input sweeps 75 mV past both segment
       edges. At tt the residue falls 21 mV short of the ideal line at +-580 mV (6.6 mV from the
       best line), so the OTA is not yet linear to +-300 mV per side. Open, listed.
   * - 6
     - The noise budget left out Cf and Cp and counted the averaging twice.
     - moderate
     - Corrected budget: the summing node holds kT(Cs + Cf + Cp); 144 to 161 uVrms per half.
     - ``noise`` (stretch row) at every corner with the corrected formula: 168 uVrms at tt and
       171 uVrms at ss_hot, an estimate from .noise.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 7
     - A start-up time taken against the run's own final current is 0 when the bias never
       starts, because leakage is then the final value.
     - serious
     - ``startup`` takes the conducting current from a separate operating point at full supply,
       requires it within 40 % of the 20 uA design current, and counts until the ramped current
       stays within 2 % of it. A run that never gets there prints the time from 90 % supply to
       the end of the run, which is over the limit.
     - The planted fault ``startup_kick_drain`` holds the bias off on a ramp and is caught
       (25 us at tt on the 100 us ramp, against 5 us).
   * - 8
     - No bench drives the residue into the redundancy range, so an OTA that compresses past
       +-0.17 V per side at ss_cold meets every row.
     - serious
     - Not built yet: conversions with the flash's decisions displaced, so both halves reach the
       budgeted +-472 mV including OTA offset.
     - Open, listed in the pending list. ``make segment`` shows the linearity at tt meanwhile.
   * - 9
     - Settling, phase margin and model agreement are required extracted, but a schematic can
       meet them.
     - serious
     - Not built yet: with mdac_a drawn, ``settling`` and ``loop`` at every corner and the model
       at typical must run on its fresh extraction, and fail without it.
     - Open, listed in the pending list with the mdac_a layout.
